.. ============================================================================
.. corners.rst    block benches at the crossed corners
.. ============================================================================

1. Crossed corners
==================

The four corners of sign-off (tt, slow, fast and slow_cold) move every
process section of the PDK together with the supplies and the temperature.
The crossed corners below take the sections apart, within the same ranges
(vcc 2.5 V and vdd 1.2 V, each within 5 %, junction temperature -20 to
110 °C). The shortest bench of each block runs once at each of them, and at
tt for reference, from ``make crossed``. They are never corners of the
sign-off configuration, because every row without a corner list, the lane
and the model among them, would then run there too.

1.1 Corners
-----------

The crossed corners are defined once, in ``hurdlerx/spice.py``, which also
writes their headers (``python3 -m hurdlerx.spice DECK --corner NAME``).
The following table gives their sections, supplies and temperature.

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 7 7 8 8 8

   * - corner
     - MOS
     - RES
     - CAP
     - HBT
     - vcc (V)
     - vdd (V)
     - T (°C)
   * - slow_cold_split
     - ss
     - wcs
     - wcs
     - wcs
     - 2.625
     - 1.14
     - -20
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375
     - 1.14
     - 110
   * - passives_slow
     - ff
     - wcs
     - wcs
     - bcs
     - 2.625
     - 1.26
     - -20
   * - passives_fast
     - ss
     - bcs
     - bcs
     - wcs
     - 2.375
     - 1.14
     - 110

The supplies and temperatures were chosen as follows.

* slow_cold_split splits the supplies, because with both low it would equal
  slow_cold. With vcc high and vdd low the CMOS side has the least supply and
  the highest thresholds under a common mode that follows vcc, so the PMOS
  pair of the cml2cmos input has the least overdrive.
* fast_hot_low is the fast process at the low supplies and 110 °C, as the
  range allows. Fast devices with the least supply and the weakest HBT gain
  are a case that neither slow nor fast reaches.
* passives_slow is the fast corner with the resistors and capacitors turned
  to wcs (rsil 7.98 ohm/sq, rppd 286 ohm/sq, cap_cmim 10 % high). It keeps
  the high supplies and -20 °C, because the most capacitance against the
  fastest HBTs gives the most CTLE peaking at the lowest code, and fast lv
  MOS at the high vdd and cold give the least hold margin in the CMOS 1:8.
* passives_fast is the slow corner with the resistors and capacitors turned
  to bcs (rsil 6.02 ohm/sq, rppd 234 ohm/sq, cap_cmim 10 % low). It keeps the
  low supplies and 110 °C, because the least capacitance against the slowest
  HBTs gives the least CTLE peaking at the top code, and slow devices at
  the low supplies and hot give the least setup margin and the slowest
  latches.

1.2 Benches
-----------

Each block runs on the shortest bench in ``benches/`` that contains it as
transistors. The following table lists the benches, the blocks that each
covers, and the figures that are judged. A run fails when ngspice stops or
prints an error, when a measurement fails (except the rough frequency marks
of ``ctle``, which print 0 by design), when a judged figure is missing or
unreadable, when the deck holds a supply at a fixed value of its own while
the corner asks for another, or when a figure breaks its criterion.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - bench
     - blocks
     - criteria
   * - ctle
     - bias, rx_pad, rx_term, ctle_hf, ctle_lf
     - peaking at 8 GHz over DC at least 9 dB at the top code and at most
       3 dB at the lowest (the specification's rows, held here at every
       corner)
   * - slicer_dac_steps
     - thr_dac
     - every step of the 64 codes above zero (monotonic), mean LSB current
       above zero
   * - slicer_tran
     - slicer, gray_dec
     - no wrong decision in the 140 checked slicer and decoder outputs
   * - clock_demux
     - clk_in, clk_tree, div2, demux2
     - all 160 bits right, setup and hold of at least 30 ps at every one
       of the 28 sampling points of the demux levels
   * - cmos_cml2cmos
     - cml2cmos
     - input common mode of the CMOS stage 0.6 V +- 0.15 V, at most 1.32 V
       across any lv MOS
   * - cmos_branch
     - des8, cmos_div
     - no bit error in the 32 compared bits, data and clock common mode
       0.6 V +- 0.15 V

clk_buf is on no block bench and runs only in the lane. The channel is
plain R, L, C and T elements with no PDK device, so it is the same at every
corner and ``channel_ac`` is not run. ``frontend_checks`` and
``slicer_dac`` contain no block that a shorter bench leaves out and are
not run. At tt ``slicer_dac`` takes 157 CPU seconds and ``frontend_checks``
had not finished after 305, against 110 for ``ctle``.

Runs go at most four at once, one ngspice thread each (``JOBS`` sets fewer).
Each run keeps its deck, header and log in ``build/crossed/CORNER/BENCH``.
The target exits with status 1 when any run fails, after the table is
written.

1.3 Results
-----------

.. begin of the table written by make crossed

The table below was judged again on 2026-12-20 08:17 UTC by ``python3 -m
hurdlerx.crossed --again``, with the current criteria, from the logs of runs
of ``make crossed`` started from 2026-12-20 07:14 UTC to 2026-12-20 08:07
UTC on commit 9b9f7f3. It holds 30 runs, 14 of them failed, which took 8870
CPU seconds in ngspice. Every figure comes from schematics with estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 14 14 38 8 26

   * - bench
     - corner
     - key figures
     - verdict
     - reason
   * - ctle
     - tt
     - peaking_top_db 10.52, peaking_low_db 2.199
     - pass
     -
   * - ctle
     - slow_cold_split
     - peaking_top_db 10.72, peaking_low_db 2.03
     - pass
     -
   * - ctle
     - fast_hot_low
     - peaking_top_db 10.43, peaking_low_db 2.391
     - pass
     -
   * - ctle
     - passives_slow
     - peaking_top_db 11.21, peaking_low_db 2.255
     - pass
     -
   * - ctle
     - passives_fast
     - peaking_top_db 10.01, peaking_low_db 2.187
     - pass
     -
   * - slicer_dac_steps
     - tt
     - dac_lsb_current_ua 6.636, dac_step_min_lsb 0.9514, dac_step_max_lsb 1.023
     - pass
     -
   * - slicer_dac_steps
     - slow_cold_split
     - dac_lsb_current_ua 6.273, dac_step_min_lsb 0.9474, dac_step_max_lsb 1.024
     - fail
     - deck holds vcc at 2.5 V of its own, so 2.625 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied
   * - slicer_dac_steps
     - fast_hot_low
     - dac_lsb_current_ua 7.084, dac_step_min_lsb 0.9577, dac_step_max_lsb 1.02
     - fail
     - deck holds vcc at 2.5 V of its own, so 2.375 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied
   * - slicer_dac_steps
     - passives_slow
     - dac_lsb_current_ua 6.645, dac_step_min_lsb 0.9512, dac_step_max_lsb 1.023
     - fail
     - deck holds vcc at 2.5 V of its own, so 2.625 V is not applied; deck holds vdd at 1.2 V of its own, so 1.26 V is not applied
   * - slicer_dac_steps
     - passives_fast
     - dac_lsb_current_ua 6.697, dac_step_min_lsb 0.9532, dac_step_max_lsb 1.022
     - fail
     - deck holds vcc at 2.5 V of its own, so 2.375 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied
   * - slicer_tran
     - tt
     - decision_errors 2, decisions_checked 140, clk_to_decoder_max_ps 18.41, decoder_settled_at_60ps_min_pct 95.19
     - fail
     - decision_errors = 2 above 0 (bench)
   * - slicer_tran
     - slow_cold_split
     - decision_errors 0, decisions_checked 140, clk_to_decoder_max_ps 21.86, decoder_settled_at_60ps_min_pct 95.13
     - fail
     - deck holds vcc at 2.5 V of its own, so 2.625 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied
   * - slicer_tran
     - fast_hot_low
     - decision_errors 8, decisions_checked 140, clk_to_decoder_max_ps 16.41, decoder_settled_at_60ps_min_pct 99.15
     - fail
     - meas failed: tq, tm; deck holds vcc at 2.5 V of its own, so 2.375 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied; decision_errors = 8 above 0 (bench)
   * - slicer_tran
     - passives_slow
     - decision_errors 6, decisions_checked 140, clk_to_decoder_max_ps 17.64, decoder_settled_at_60ps_min_pct 98.42
     - fail
     - meas failed: tq, tm; deck holds vcc at 2.5 V of its own, so 2.625 V is not applied; deck holds vdd at 1.2 V of its own, so 1.26 V is not applied; decision_errors = 6 above 0 (bench)
   * - slicer_tran
     - passives_fast
     - decision_errors 8, decisions_checked 140, clk_to_decoder_max_ps 21.34, decoder_settled_at_60ps_min_pct 98.35
     - fail
     - meas failed: tq, tm; deck holds vcc at 2.5 V of its own, so 2.375 V is not applied; deck holds vdd at 1.2 V of its own, so 1.14 V is not applied; decision_errors = 8 above 0 (bench)
   * - clock_demux
     - tt
     - bit_errors 0, bits_checked 160, ps_g1_bank3_o0_setup (worst of 30) -8695, ps_l2_bank0_e_hold (worst of 30) 38.96
     - fail
     - meas failed: t_b; Error: margin measurement failed: g1_bank3_o0; Error: margin measurement failed: g1_bank3_o0; ps_g1_bank3_o0_setup = -8695 below 30 (data path timing)
   * - clock_demux
     - slow_cold_split
     - bit_errors 0, bits_checked 160, ps_l1_bank3_setup (worst of 30) 60.04, ps_l2_bank0_f_hold (worst of 30) 33.82
     - pass
     -
   * - clock_demux
     - fast_hot_low
     - bit_errors 0, bits_checked 160, ps_l1_bank2_setup (worst of 30) 48.84, ps_l2_bank0_e_hold (worst of 30) 41.16
     - pass
     -
   * - clock_demux
     - passives_slow
     - bit_errors 0, bits_checked 160, ps_g1_bank3_o0_setup (worst of 30) -8692, ps_l2_bank0_e_hold (worst of 30) 46.36
     - fail
     - meas failed: t_b; Error: margin measurement failed: g1_bank3_o0; Error: margin measurement failed: g1_bank3_o0; ps_g1_bank3_o0_setup = -8692 below 30 (data path timing)
   * - clock_demux
     - passives_fast
     - bit_errors 0, bits_checked 160, ps_l1_bank3_setup (worst of 30) 59.61, ps_l2_bank0_f_hold (worst of 30) 29.31
     - fail
     - ps_l2_bank0_f_hold = 29.31 below 30 (data path timing); ps_l2_hold = 29.31 below 30 (data path timing)
   * - cmos_cml2cmos
     - tt
     - cmos_in_cm_v 0.6072, duty 0.5037, lv_mos_max_v 1.26
     - pass
     -
   * - cmos_cml2cmos
     - slow_cold_split
     - cmos_in_cm_v 0.6392, duty 0.5404, lv_mos_max_v 1.211
     - pass
     -
   * - cmos_cml2cmos
     - fast_hot_low
     - cmos_in_cm_v 0.6062, duty 0.5157, lv_mos_max_v 1.188
     - pass
     -
   * - cmos_cml2cmos
     - passives_slow
     - cmos_in_cm_v 0.551, duty 0.4916, lv_mos_max_v 1.316
     - pass
     -
   * - cmos_cml2cmos
     - passives_fast
     - cmos_in_cm_v 0.6845, duty 0.5591, lv_mos_max_v 1.199
     - pass
     -
   * - cmos_branch
     - tt
     - bit_errors 20, compared_bits 64, stage1_setup_ps 1000, stage1_hold_ps 0
     - fail
     - ngspice exit 1: Error: Transient op failed, timestep too small; meas failed: cmdatap, cmdatan, cmclkp, cmclkn, clkrise1, clkrise2, clkfall1, clkfall2, ckin, datadelay, tdata, ivccdata, ivccclk, ivdddata, ivddclk, ivdddes, ivdddiv, ivddload, edger, edgef, wordedge, qhigh, qlow, qlevel, firstedge; Error: Transient op failed, timestep too small; bit_errors = 20 above 0 (bench); cmos_in_cm_data_v unreadable (''); cmos_in_cm_clk_v unreadable ('')
   * - cmos_branch
     - slow_cold_split
     - bit_errors 0, compared_bits 64, stage1_setup_ps 144.7, stage1_hold_ps 154.2
     - pass
     -
   * - cmos_branch
     - fast_hot_low
     - bit_errors 0, compared_bits 64, stage1_setup_ps 216.4, stage1_hold_ps 130.8
     - pass
     -
   * - cmos_branch
     - passives_slow
     - bit_errors 0, compared_bits 64, stage1_setup_ps 223.1, stage1_hold_ps 163.5
     - pass
     -
   * - cmos_branch
     - passives_fast
     - bit_errors 2, compared_bits 64, stage1_setup_ps 152.7, stage1_hold_ps 93.97
     - fail
     - bit_errors = 2 above 0 (bench)

.. end of the table written by make crossed

1.4 Failures
------------

The causes below were found on the run of the table above, with a copy of
a bench where the bench itself prints too little. The causes were found on the first run, on the blocks before the DAC step,
des8, div2, the demux clocks, clk_buf and bias changed. The table above is
of the rerun on the present blocks. In it ctle and cmos_cml2cmos pass
everywhere. slicer_tran makes 2 wrong outer decisions at tt and 6 to 8 at
the crossings at DAC code 0 (1.4.1), and slicer_dac_steps and slicer_tran
still hold their own supplies (1.4.2). clock_demux passes at slow_cold_split
and fast_hot_low, reports a failed measurement at the 1 GHz level at tt and
passives_slow, and holds 29.3 ps at the 2 GHz level at passives_fast.
cmos_branch passes at three crossings, finds no operating point at tt and
gets 2 of 64 bits wrong at passives_fast. Each open case is listed in
``signoff/pending``.

1.4.1 Outer slicer thresholds move over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``slicer_tran`` decides every sample right at tt and makes 4 to 8 wrong
decisions at each crossed corner. A copy of the bench that prints every
sample (run at slow_cold_split and fast_hot_low) shows that only the outer
slicers fail, and only on the samples placed 8 mV beside the nominal
thresholds of +-118 mV at DAC code 0. The decoder follows its inputs in
every case.

* At slow_cold_split t2 reads +110 mV as high, so its threshold lies below
  110 mV.
* At fast_hot_low t2 reads +126 mV as low and t0 reads -126 mV as high, so
  both outer thresholds lie beyond +-126 mV.

The outer pedestal therefore spreads over more than 16 mV between cold slow
and hot fast devices. At tt it measures 113 mV at DC on ``slicer_dac``, only
3 mV above the 110 mV samples. The pedestal is its current over the preamp transconductance. The bias
holds the tail currents at a constant swing across the rppd loads, while
the degeneration is rsil and the emitter resistance kT/qI grows with
temperature, so the pedestal follows the rsil to rppd ratio and the
temperature. That is the likely cause, which was not checked on its own.
The slicer clock-to-output delay stays between 10 and 14 ps, so speed plays
no part.
A second copy that takes the corner's supplies, with the input common mode
and the clock levels moved with vcc, gives the same picture (2 wrong
decisions at slow_cold_split, 8 at fast_hot_low), so the fixed supplies of
the bench hide nothing here. The failed ``tq`` and ``tm`` measurements are
the same fault, because a t0
or t2 that never toggles leaves no edge to time.

1.4.2 Slicer benches hold their own supplies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``slicer_tran`` and ``slicer_dac_steps`` drive vcc and vdd from fixed
2.5 V and 1.2 V sources, and ``slicer_tran`` also fixes the input common
mode (2.3 V) and the clock levels (1.35 V and 1.6 V). The supplies of the
crossed corners therefore never reach thr_dac, the slicers or the decoder,
and each such run fails for that reason. At the deck's own supplies thr_dac
is monotonic at every corner, with steps between 0.95 and 1.02 of its mean
step.

1.4.3 Hold margin of the 4 GHz demux level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``clock_demux`` carries all 160 bits at every corner, but the phase-1
banks of the 4 GHz level (banks 2 and 3) hold their data for 20.6 ps after
the sampling edge at tt, 24 ps at fast_hot_low and passives_slow, 15 ps at
slow_cold_split and 14 ps at passives_fast. At the last two, banks 0 and 1
also fall to 29.9 ps and 26.4 ps. The setup
side has 90 to 110 ps, so the sampling edges lie about 40 ps late in the
125 ps bits. At slow_cold_split the first divider takes 20.8 ps against
18.9 ps at tt and the clock reaches the slicers in 21.1 ps against 18.5 ps,
while the bench's data sources keep the tt delay (``tck`` of 18.5 ps), so
part of the loss there comes from the bench. The hold margin at tt is
already on the list of open items.

The rough rise-time measurement ``c0_rise`` fails wherever vcc is 2.625 V,
because its levels (1.38 V and 1.53 V) are fixed and lie under the L2 clock
low level at that supply.

The bench takes about 15 CPU minutes a corner. Its log stops growing about
half-way through, which puts about half of the time into the bit-alignment
search of its control script (72 x 4 x 4 x 10 interpreted steps) rather than
the transient.

1.4.4 Setup of the first des8 stage at passives_fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cmos_branch`` gets 2 of its 32 bits wrong at passives_fast (ss lv MOS,
vdd 1.14 V, 110 °C). Both are bits after a 1 that read 1 again (q5 of the
second word and q7 of the third), so they reach the flops too late. Both
come through ``r1``, the flop of the first stage that samples on the rising
edge of clk1g. A copy of the bench that saves the des8 nodes shows 46 ps of
setup at that flop over all 22 data edges, while the bench prints 165 ps,
because it times only four data edges. The two delay cells ahead of the
first stage take 315 ps there against 222 ps at tt, and the clock has no
matching delay, so the data edges move towards the next rising edge. The
other stages keep 107 ps or more. The locked slow corner has the same MOS
section, supply and temperature, so the same fault is likely there, but
this bench was not run at slow here.

1.4.5 Passes close to a limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At passives_slow the widest span across any lv MOS of cml2cmos is 1.316 V,
4 mV inside the 1.32 V rule. The cml2cmos duty cycle reaches 54 % at
slow_cold_split and 56 % at passives_fast, where no criterion applies.
