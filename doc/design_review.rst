.. ============================================================================
.. design_review.rst    review findings of the plan and their coverage
.. ============================================================================

1. Review of the plan
=====================

The plan was reviewed before design work started, by working concrete cases
through it at the worst corner with real loads. Each finding below was fixed
in the plan. The table gives the failing case, its severity, the fix and the
test or run that covers it now. Where nothing covers a finding yet, the entry
says so and names the part of the work that will.

.. list-table::
   :header-rows: 1

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The bench samples where h(ts - T) = 0. An under-equalised pulse has no negative precursor, so ts falls before the peak and the worst eye at ts is 8 mV.
     - The CTLE keeps one DC gain at every HF code (0.457 at tt, ctle bench) and peaks 10.5 dB at 8 GHz at the top code. The ctle bench does not yet fit fz, fp1 and fp2, so the pole targets are not verified.
     - lane bench: ts before the peak, the eye at ts for feet of 0.2, 0.1 and 0.5 % of the peak (transistors, tt). Row eye_height at slow once the corners are closed.
   * - R2
     - high
     - With a 160 mV outer level the top eye's upper edge lies beyond the DAC's full scale, so training runs off the range.
     - Switched pedestals of +-118 mV on the outer slicers and a 6-bit DAC of about 4 mV a step.
     - slicer_dac bench prints the threshold at codes -32, -1, 0, 1 and 31 in each pedestal state (tt). Row model_locked is not yet covered (training logic).
   * - R3
     - high
     - A search that starts at CTLE code 0 meets a closed eye and times out at its first code.
     - Full sweep at the nominal code, serpentine order, closed eyes score zero.
     - logic bench, cases closed_low_codes (codes up to HF 3 closed, lock at HF 7), all_codes_closed and outer_eyes_closed (rows logic_failures, logic_cases); row model_locked at every corner.
   * - R4
     - high
     - A 320-bit lane run is too short for 254 compared bits and two whole des8 words.
     - The lane sends 280 symbols (560 bits) of unbroken PRBS7.
     - lane bench: 432 bits at the CML outputs and 24 at the CMOS branch at tt (rows lane_bits, lane_branch_bits).
   * - R5
     - medium
     - 1024 symbols are not a whole number of PRBS7 periods, so in-eye counts wander by as much as one ISI pattern moves them.
     - Each count window starts at the checker's sync, with a band of +-4.
     - logic bench, case count_window: the nominal code's edges against the edges worked out from the model's pulse, and the expected count the same every step and within 8 of 1024 (3 - k)/4.
   * - R6
     - medium
     - Followers between ctle_lf and the preamps leave 0.18 V for the preamp tail at slow_cold.
     - ctle_lf drives each group of three preamps at L1 with no follower, and the preamp tail is an npn13G2 over rsil.
     - make headroom prints each tail's headroom at slow_cold and fast.
   * - R7
     - medium
     - One follower leaves 1.70 V on an lv gate at fast, and two break BVceo or saturate.
     - A follower, an rppd shift of 0.99 V and an NMOS sink copied from a replica set 0.6 V into tail-less complementary pairs.
     - cmos_cml2cmos bench at tt, slow, slow_cold and fast: common mode 0.58 to 0.65 V, duty cycle 49.6 to 53.3 %.
   * - R8
     - medium
     - The kit's flip-flop can't divide 2 GHz at slow.
     - A third CML div2 makes 1 GHz, and des8 starts there.
     - cmos_branch bench at tt (setup 257 ps, hold 190 ps at the first stage). Not yet run at slow.
   * - R9
     - medium
     - Decoder tails of 0.6 mA settle 75 ps after the clock at slow.
     - The decoder's Gilbert tails carry up to 1.47 mA.
     - slicer_tran bench at tt: clock to decoder output 18.8 ps at most. Not yet run at slow.
   * - R10
     - medium
     - The first power budget came to 9.2 to 9.4 pJ/bit, over the stretch row.
     - The budget was rebalanced to 284 mW.
     - lane bench prints a power figure for every block group (row energy).
   * - R11
     - medium
     - A 600-bit lane costs about 10 CPU minutes a corner, and a fault aimed at the lane adds a whole lane.
     - Circuit faults aim at block rows, and CI prints its wall time.
     - The CI log prints the wall time after sign-off.
   * - R12
     - low
     - Inner levels of +-0.367 give RLM 0.90.
     - Inner levels of +-0.35 give RLM 0.95.
     - tests/test_prbs.py and tests/test_sources.py (RLM of the transmitter's levels).
   * - R13
     - low
     - A check for unknown values can't fire in two-state Verilator.
     - Unknown values are checked in an Icarus reset bench.
     - Icarus reset test of the logic bench, 466 output checks (row logic_reset_unknowns).
   * - R14
     - low
     - The symbol map used the demux index, an ESD diode to vdd would conduct at the pad, and LTRA or TXL can't carry skin and dielectric loss.
     - Each was corrected in the plan. rx_pad puts diodevdd_2kv to vcc.
     - tests/test_checker.py maps a known pattern to the 16 streams, and tests/test_channel.py checks 9 dB at 8 GHz and the pulse against an FFT of S21.

2. Second review
================

A second reading of the plan and the specification gave the cases below.
None was simulated when it was found.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - S1
     - high
     - Each des8 made its own 500 MHz and 250 MHz clocks with no reset, so the sixteen branches could start on different word boundaries.
     - fixed
     - One cmos_div makes clk500 and clk250 for all sixteen des8 blocks, which take them as inputs.
     - lane bench (one branch on transistors, the shared clocks loaded by the other fifteen).
   * - S2
     - medium
     - The top threshold reaches 242 mV with search code 31, so a trim code of +3 leaves the upper edge of the top eye out of reach and training times out.
     - still open
     - The DAC step is 3.96 mV at tt. Raising it to 5 mV and rounding to the nearest trim code is planned with the training logic.
     - Listed in signoff/pending (thr_dac_trim_range).
   * - S3
     - medium
     - The model would carry the trimmed offset, so a sign error in the RTL trim would go unnoticed.
     - not built yet
     - The model will take untrimmed offsets of both signs from the mismatch run, and the logic bench will check each residual after trim.
     - Listed in signoff/pending (model_untrimmed_offsets).
