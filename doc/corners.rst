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
     - no bit error in the 64 compared bits (32 on each of the early and
       late data branches), data and clock common mode 0.6 V +- 0.15 V

Every bench in the table takes vcc and vdd from the header of the corner,
and its CML input levels follow vcc. ``slicer_tran`` clocks each slicer
from its own npn13G2 follower off an L1 source, as clk_tree does, so the
clock pairs sit at the L2 of the corner.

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

The table below was judged again on 2026-12-21 00:24 UTC by ``python3 -m
hurdlerx.crossed --again``, with the current criteria, from the logs of runs
of ``make crossed`` started from 2026-12-20 23:04 UTC to 2026-12-21 00:16
UTC on commit 6b570e6 and commit 9d09fb3. It holds 30 runs, 9 of them
failed, which took 4676 CPU seconds in ngspice. Every figure comes from
schematics with estimated wire loads.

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
     - peaking_top_db 11.92, peaking_low_db 2.154
     - pass
     -
   * - ctle
     - slow_cold_split
     - peaking_top_db 12.08, peaking_low_db 1.92
     - pass
     -
   * - ctle
     - fast_hot_low
     - peaking_top_db 11.9, peaking_low_db 2.399
     - pass
     -
   * - ctle
     - passives_slow
     - peaking_top_db 12.77, peaking_low_db 2.371
     - pass
     -
   * - ctle
     - passives_fast
     - peaking_top_db 11.34, peaking_low_db 2.025
     - pass
     -
   * - slicer_dac_steps
     - tt
     - dac_lsb_current_ua 6.636, dac_step_min_lsb 0.9514, dac_step_max_lsb 1.023
     - pass
     -
   * - slicer_dac_steps
     - slow_cold_split
     - dac_lsb_current_ua 6.146, dac_step_min_lsb 0.9436, dac_step_max_lsb 1.026
     - pass
     -
   * - slicer_dac_steps
     - fast_hot_low
     - dac_lsb_current_ua 6.946, dac_step_min_lsb 0.9556, dac_step_max_lsb 1.021
     - pass
     -
   * - slicer_dac_steps
     - passives_slow
     - dac_lsb_current_ua 6.804, dac_step_min_lsb 0.9533, dac_step_max_lsb 1.022
     - pass
     -
   * - slicer_dac_steps
     - passives_fast
     - dac_lsb_current_ua 6.551, dac_step_min_lsb 0.9506, dac_step_max_lsb 1.023
     - pass
     -
   * - slicer_tran
     - tt
     - decision_errors 8, decisions_checked 140, clk_to_decoder_max_ps 16.04, decoder_settled_at_60ps_min_pct 98.92
     - fail
     - meas failed: tq, tm; decision_errors = 8 above 0 (bench)
   * - slicer_tran
     - slow_cold_split
     - decision_errors 0, decisions_checked 140, clk_to_decoder_max_ps 18.2, decoder_settled_at_60ps_min_pct 95.25
     - pass
     -
   * - slicer_tran
     - fast_hot_low
     - decision_errors 8, decisions_checked 140, clk_to_decoder_max_ps 13.75, decoder_settled_at_60ps_min_pct 99.44
     - fail
     - meas failed: tq, tm; decision_errors = 8 above 0 (bench)
   * - slicer_tran
     - passives_slow
     - decision_errors 0, decisions_checked 140, clk_to_decoder_max_ps 14.81, decoder_settled_at_60ps_min_pct 98.18
     - pass
     -
   * - slicer_tran
     - passives_fast
     - decision_errors 8, decisions_checked 140, clk_to_decoder_max_ps 17.9, decoder_settled_at_60ps_min_pct 98.96
     - fail
     - meas failed: tq, tm; decision_errors = 8 above 0 (bench)
   * - clock_demux
     - tt
     - bit_errors 0, bits_checked 160, ps_l1_bank0_setup (worst of 30) 60.33, ps_l2_bank1_f_hold (worst of 30) 22.9
     - fail
     - ps_l2_bank0_e_hold = 23.58 below 30 (data path timing); ps_l2_bank0_f_hold = 22.94 below 30 (data path timing); ps_l2_bank1_e_hold = 23.57 below 30 (data path timing); ps_l2_bank1_f_hold = 22.9 below 30 (data path timing); ps_l2_hold = 22.9 below 30 (data path timing)
   * - clock_demux
     - slow_cold_split
     - bit_errors 0, bits_checked 160, ps_l1_bank0_setup (worst of 30) 67.61, ps_l2_bank1_f_hold (worst of 30) 15.82
     - fail
     - ps_l2_bank0_e_hold = 16.42 below 30 (data path timing); ps_l2_bank0_f_hold = 15.87 below 30 (data path timing); ps_l2_bank1_e_hold = 16.42 below 30 (data path timing); ps_l2_bank1_f_hold = 15.82 below 30 (data path timing); ps_l2_hold = 15.82 below 30 (data path timing)
   * - clock_demux
     - fast_hot_low
     - bit_errors 0, bits_checked 160, ps_l1_bank0_setup (worst of 30) 54.74, ps_l2_bank1_f_hold (worst of 30) 26.09
     - fail
     - ps_l2_bank0_e_hold = 26.77 below 30 (data path timing); ps_l2_bank0_f_hold = 26.11 below 30 (data path timing); ps_l2_bank1_e_hold = 26.5 below 30 (data path timing); ps_l2_bank1_f_hold = 26.09 below 30 (data path timing); ps_l2_hold = 26.09 below 30 (data path timing)
   * - clock_demux
     - passives_slow
     - bit_errors 0, bits_checked 160, ps_l1_bank0_setup (worst of 30) 58.25, ps_l2_bank1_f_hold (worst of 30) 29.69
     - fail
     - ps_l2_bank0_f_hold = 29.73 below 30 (data path timing); ps_l2_bank1_f_hold = 29.69 below 30 (data path timing); ps_l2_hold = 29.69 below 30 (data path timing)
   * - clock_demux
     - passives_fast
     - bit_errors 0, bits_checked 160, ps_l1_bank0_setup (worst of 30) 65.78, ps_l2_bank1_f_hold (worst of 30) 13.68
     - fail
     - ps_l2_bank0_e_hold = 14.21 below 30 (data path timing); ps_l2_bank0_f_hold = 13.7 below 30 (data path timing); ps_l2_bank1_e_hold = 14.03 below 30 (data path timing); ps_l2_bank1_f_hold = 13.68 below 30 (data path timing); ps_l2_hold = 13.68 below 30 (data path timing)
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
     - bit_errors 0, compared_bits 64, stage1_setup_ps 201, stage1_hold_ps 154.4
     - pass
     -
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

The table above was run on the third CTLE design (failures 1.44), and the
slicer benches on the slicer with resistors in its neutralising loops
(failures 1.53). ctle, slicer_dac_steps and cmos_cml2cmos pass at every
corner, the two-stage CTLE keeping at least 9 dB of peaking at the top code
and at most 3 dB at the lowest at each of them, and thr_dac is monotonic at
the supplies of every corner, with steps between 0.944 and 1.026 of its mean
step. slicer_tran makes 8 wrong
decisions at tt, fast_hot_low and passives_fast at DAC code 0 (1.4.1).
clock_demux carries all 160 bits everywhere. Since its clock sources start
at the common mode (failures, note 1.42), it misses the 30 ps hold of the
2 GHz level at every corner of the table, tt among them (1.4.2). cmos_branch finds its
operating point at tt and passes there, and gets 2 of 64 bits wrong at
passives_fast (1.4.3). Each open case is listed in ``signoff/pending``.

1.4.1 Outer slicer thresholds at DAC code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run is on the slicer with the Nx=2 master data pair. A copy of
``slicer_tran`` that prints every wrong decision (run at tt and
fast_hot_low) shows the same 8 at both. t2 reads the +126 mV samples
(18 and 20) low and t0 reads the -126 mV samples (27 and 29) high, and the
decoder LSB follows each of them. The inner slicer and the MSB are right in
every case. Both outer thresholds therefore lie beyond +-126 mV at 8 GHz,
more than 8 mV outside the nominal +-118 mV.

A DC sweep of one slicer with its master latch held transparent gives the
following outer thresholds at DAC code 0.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - t2 (mV)
     - t0 (mV)
     - slicer_tran errors
   * - tt
     - 117.5
     - -117.9
     - 8
   * - slow_cold_split
     - 114.8
     - -115.1
     - 0
   * - fast_hot_low
     - 129.5
     - -129.9
     - 8
   * - passives_slow
     - 107.8
     - -108.2
     - 0
   * - passives_fast
     - 134.3
     - -134.8
     - 8

At tt the DC threshold is centred, so the clocked threshold lies at least
8.5 mV further out than at DC. The earlier slicer set its DC pedestal 4 %
low (113 mV), because the heating of its master data pair moved the clocked
thresholds outwards. That shift was not measured on its own for the present
slicer. Over the corners the DC threshold follows mostly the temperature,
from 108 to 115 mV at -20 °C to 130 to 134 mV at 110 °C. Training centres
each threshold on its eye with the DAC, so the case costs DAC range rather
than decisions. The failed ``tq`` and ``tm`` measurements are the same
fault, because a t0 or t2 that never toggles leaves no edge to time.

1.4.2 Hold margin of the 2 GHz demux level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until this run the bench's clock sources started at their first levels, so
the AC coupling of clk_in held a 0.4 V offset from the operating point for
its 14 ns time constant, and the divider phase trims were set on that
clock. With both sides held at the common mode for the operating point, the
2 GHz level of banks 0 and 1 holds 22.9 ps at tt, 15.8 ps at
slow_cold_split, 26.1 ps at fast_hot_low, 29.7 ps at passives_slow and
13.7 ps at passives_fast, against 30 ps; its setup side keeps 54.7 ps or
more, and the 4 GHz level passes. The bench was not run at the locked
corners slow, fast and slow_cold with the new start. The analysis below
was made on the earlier start.

At passives_fast the 2 GHz level of banks 0 and 1 (phase 0, clocked by
Q-bar at 4 GHz) holds 29.3 to 30.8 ps against 39.0 to 41.2 ps at tt, while
banks 2 and 3 keep 76 ps. The 4 GHz level of each bank changes its outputs
on its own clock edge, so this margin depends on the divider chain and not
on the data sources of the bench. A copy of the bench that saves the
divider and demux nodes (run at tt and passives_fast) gives the following
times on the edges between 6 and 7.5 ns.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - interval
     - tt (ps)
     - passives_fast (ps)
   * - falling edge of 4 GHz I to Q of the 2 GHz divider
     - 52.7
     - 63.0
   * - falling edge of 4 GHz I to falling edge of 4 GHz Q
     - 76.1
     - 73.5
   * - Q-bar edge at 4 GHz to the output of the 4 GHz level
     - 14.2
     - 16.3

The 2 GHz sampling edge therefore comes about 10 ps later against the
4 GHz clocks, mostly from the later Q output of the 2 GHz divider (wcs HBT
at 110 °C). The setup side of the same level has 155 ps or more at every
corner, so an earlier 2 GHz clock for banks 0 and 1, or a delay in their
4 GHz outputs, would move margin from setup to hold. Neither was tried.

The 1 GHz level failed its measurement at tt and passives_slow on the
previous run. One output of bank 3 changes only four times after 3 ns, the
last time at 8.695 ns at tt, and its next 1 GHz edge fell after the end of
the 9 ns run. The bench now runs to 9.5 ns and takes the 1 GHz data edges
up to 9 ns, and the level measures at every corner (173.2 to 191.0 ps of
data after the clock edge).

1.4.3 Setup of the first des8 stage at passives_fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cmos_branch`` gets 2 of the 32 bits of its late branch wrong at
passives_fast (ss lv MOS, vdd 1.14 V, 110 °C), and none of the early
branch. A copy of the bench that saves the des8 nodes (run at tt and
passives_fast) times all 18 rising edges of clk1g between 15 and 33 ns
against the delayed data of the late branch. The following table gives the
results.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - tt (ps)
     - passives_fast (ps)
   * - setup at ``r1`` after a rising data edge
     - 202.0
     - 170.1
   * - setup at ``r1`` after a falling data edge
     - 161.4
     - 61.1
   * - shortest high and low of the cml2cmos output
     - 500.6 / 457.5
     - 550.4 / 383.6
   * - shortest high and low after the delay cell
     - 518.5 / 439.1
     - 574.8 / 359.3

The data path from cml2cmos through the delay cell stretches every 1 and
shortens every 0, so against clk1g the falling data edges arrive 100 ps
later than at tt (the rising ones 32 ps), within 61 ps of the next rising
edge. The bits after a 1 then read 1 again at ``r1``, the flop of the first
stage that samples on the rising edge. The bench prints 152.7 ps of setup
there, because it times only the first four data edges after 13 ns. The
cmos_cml2cmos bench shows the same distortion in its duty cycle of 55.9 %
at passives_fast. Balanced rise and fall of the cml2cmos output stage and
of the delay cell at ss, 110 °C and 1.14 V is the likely fix, which was not
tried. The locked slow corner has the
same MOS section, supply and temperature, so the same fault is likely
there, but this bench was not run at slow here.

1.4.4 Passes close to a limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At passives_slow the widest span across any lv MOS of cml2cmos is 1.316 V,
4 mV inside the 1.32 V rule. The cml2cmos duty cycle reaches 54 % at
slow_cold_split and 56 % at passives_fast, where no criterion applies.
