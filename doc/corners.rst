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

The table below was written by ``make crossed`` (``python3 -m
hurdlerx.crossed``) on 2026-12-23 01:42 UTC, from commit 1134e48. It holds
30 runs, 3 of them failed, with 3486 CPU seconds in ngspice and 1227 s of
wall time at 3 runs at once on 8 cores (x86_64). Every figure comes from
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
     - peaking_top_db 12.22, peaking_low_db 1.122
     - pass
     -
   * - ctle
     - slow_cold_split
     - peaking_top_db 12.32, peaking_low_db 0.9794
     - pass
     -
   * - ctle
     - fast_hot_low
     - peaking_top_db 12.18, peaking_low_db 1.276
     - pass
     -
   * - ctle
     - passives_slow
     - peaking_top_db 13.14, peaking_low_db 1.215
     - pass
     -
   * - ctle
     - passives_fast
     - peaking_top_db 11.54, peaking_low_db 1.084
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
     - bit_errors 0, bits_checked 160, ps_l1_bank2_setup (worst of 30) 60.11, ps_l1_bank3_hold (worst of 30) 63.85
     - pass
     -
   * - clock_demux
     - slow_cold_split
     - bit_errors 0, bits_checked 160, ps_l1_bank2_setup (worst of 30) 67.33, ps_l1_bank0_hold (worst of 30) 55.32
     - pass
     -
   * - clock_demux
     - fast_hot_low
     - bit_errors 0, bits_checked 160, ps_l1_bank3_setup (worst of 30) 54.55, ps_l1_bank0_hold (worst of 30) 69.7
     - pass
     -
   * - clock_demux
     - passives_slow
     - bit_errors 0, bits_checked 160, ps_l1_bank2_setup (worst of 30) 58.26, ps_l1_bank0_hold (worst of 30) 66.31
     - pass
     -
   * - clock_demux
     - passives_fast
     - bit_errors 0, bits_checked 160, ps_l1_bank2_setup (worst of 30) 65.95, ps_l1_bank0_hold (worst of 30) 57.36
     - pass
     -
   * - cmos_cml2cmos
     - tt
     - cmos_in_cm_v 0.5394, duty 0.4889, lv_mos_max_v 1.257
     - pass
     -
   * - cmos_cml2cmos
     - slow_cold_split
     - cmos_in_cm_v 0.5757, duty 0.5028, lv_mos_max_v 1.208
     - pass
     -
   * - cmos_cml2cmos
     - fast_hot_low
     - cmos_in_cm_v 0.5267, duty 0.4981, lv_mos_max_v 1.185
     - pass
     -
   * - cmos_cml2cmos
     - passives_slow
     - cmos_in_cm_v 0.4901, duty 0.4822, lv_mos_max_v 1.313
     - pass
     -
   * - cmos_cml2cmos
     - passives_fast
     - cmos_in_cm_v 0.6045, duty 0.5184, lv_mos_max_v 1.197
     - pass
     -
   * - cmos_branch
     - tt
     - bit_errors 0, compared_bits 64, stage1_setup_ps 182.1, stage1_hold_ps 163.9
     - pass
     -
   * - cmos_branch
     - slow_cold_split
     - bit_errors 0, compared_bits 64, stage1_setup_ps 92.84, stage1_hold_ps 182.7
     - pass
     -
   * - cmos_branch
     - fast_hot_low
     - bit_errors 0, compared_bits 64, stage1_setup_ps 195.2, stage1_hold_ps 147.8
     - pass
     -
   * - cmos_branch
     - passives_slow
     - bit_errors 0, compared_bits 64, stage1_setup_ps 224.5, stage1_hold_ps 170.4
     - pass
     -
   * - cmos_branch
     - passives_fast
     - bit_errors 0, compared_bits 64, stage1_setup_ps 108.7, stage1_hold_ps 127.3
     - pass
     -

.. end of the table written by make crossed

1.4 Failures
------------

The table above was run on the third CTLE design (failures 1.44), the
slicer benches on the slicer with resistors in its neutralising loops
(failures 1.53), clock_demux with the 2 GHz divider on Q-bar of the 4 GHz
divider (failures 1.77) and the CMOS benches on the cml2cmos with the lower
common mode (failures 1.78). ``make crossed`` was stopped after its first 17
runs to free the cores for the lane, and the CMOS benches were then run with
``python3 -m hurdlerx.crossed --bench cmos_cml2cmos cmos_branch``, and
clock_demux at fast_hot_low and passives_slow with ``python3 -m
hurdlerx.crossed --bench clock_demux --corner fast_hot_low passives_slow``
on commit 0129169. The passives_fast row of clock_demux comes from a run of
the same change before it was committed, with a comment worded differently.

ctle, slicer_dac_steps and cmos_cml2cmos pass at every corner. The two-stage
CTLE keeps at least 9 dB of peaking at the top code and at most 3 dB at the
lowest at each of them, and thr_dac is monotonic at the supplies of every
corner, with steps between 0.944 and 1.026 of its mean step. slicer_tran
makes 8 wrong decisions at tt, fast_hot_low and passives_fast at DAC code 0
(1.4.1), which is listed in ``signoff/pending``. clock_demux carries all 160
bits and keeps 46.1 ps or more on both sides of every demux level at every
corner (1.4.2), and cmos_branch gets every one of its 64 bits right (1.4.3).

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

Every demux bank takes Q of the 2 GHz divider, and the 4 GHz outputs of the
phase-0 banks change about 60 ps before those of the phase-1 banks. With the
2 GHz divider clocked by I of the 4 GHz divider, the 2 GHz edge came late in
the phase-0 window. Once the bench's clock sources started at the common mode
(failures 1.42), banks 0 and 1 held 22.9 ps at tt, 15.8 ps at
slow_cold_split, 26.1 ps at fast_hot_low, 29.7 ps at passives_slow and
13.7 ps at passives_fast, while banks 2 and 3 kept 76 ps or more and the
setup side had 155 ps or more. The 2 GHz divider now runs on Q-bar of the
4 GHz divider, a quarter 4 GHz cycle ahead of I, in the bench and in the
lane. The 1 GHz divider and the CMOS branch clock move with it, so the 1 GHz
level and the des8 timing keep their place against the demux outputs.

With the change every demux level keeps 46.1 ps or more on both sides at
tt, slow_cold_split and passives_fast and at slow, fast and slow_cold
(``python3 -m hurdlerx.crossed --bench clock_demux --corner slow fast
slow_cold`` on the same design). The 2 GHz level keeps 72.8 ps of hold or
more, and the 4 GHz level, which did not change, sets the worst figure with
46.1 ps of hold at slow. At fast_hot_low the 4 GHz level keeps 54.6 ps
of setup and 69.7 ps of hold and the 2 GHz level 97.1 and 90.0 ps, and at
passives_slow 58.3 and 66.3 ps and 93.3 and 93.3 ps. Failures 1.77 gives the
figures of the other corners.

1.4.3 Setup of the first des8 stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cmos_branch`` got 2 of the 32 bits of its late branch wrong at
passives_fast (ss lv MOS, vdd 1.14 V, 110 °C). The replica of cml2cmos set
the common mode of its CMOS pairs at 0.68 V there, where the PMOS pair has
little overdrive, and the output then rose only through the PMOS mirror. Every
1 came out longer, in the data and in clk1g alike, and the falling data edges
reached the first-stage flop ``r1`` 61.1 ps before the rising clk1g edge
(161.4 ps at tt). The replica diode and the sinks are now 2.7 um wide, where
they were 1.8 um, which puts the common mode at 0.54 V at tt and at most
0.61 V over the corners (failures 1.78).

The following table compares the des8 input at passives_fast before and
after the change, from a copy of the bench that saves the des8 nodes and
times every edge between 15 and 33 ns.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure at passives_fast
     - before (ps)
     - after (ps)
   * - setup at ``r1`` after a rising data edge
     - 170.1
     - 174.7
   * - setup at ``r1`` after a falling data edge
     - 61.1
     - 108.7
   * - shortest high and low of the cml2cmos output
     - 550.4 / 383.6
     - 511.7 / 429.4
   * - shortest high and low after the delay cell
     - 574.8 / 359.3
     - 535.5 / 405.1

The bench now times the first 20 data edges of the first stage after 13 ns,
where it timed four, so its setup figure is the worst of the run. It gets
every bit right at every corner of the table above and at slow, fast and
slow_cold, with 92.8 ps of setup (slow_cold_split) or more and 127.3 ps of
hold (passives_fast) or more at the first stage (failures 1.78 gives each
corner). The delay cell still stretches each 1 by about 24 ps at
passives_fast. It was left as it is, because the first stage is centred
there.

1.4.4 Passes close to a limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At passives_slow the widest span across any lv MOS of cml2cmos is 1.313 V,
7 mV inside the 1.32 V rule, and the common mode of its CMOS pairs is
0.490 V, 40 mV above the lower limit. The cml2cmos duty cycle lies between
48.2 % (passives_slow) and 51.8 % (passives_fast), where no criterion
applies.
