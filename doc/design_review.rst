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
     - A follower, an rppd shift of 0.99 V and an NMOS sink copied from a replica set about 0.54 V into tail-less complementary pairs (0.6 V before failures 1.78).
     - cmos_cml2cmos bench at tt, slow, slow_cold and fast: common mode 0.52 to 0.57 V, duty cycle 48.2 to 50.2 %.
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
     - fixed
     - The DAC step is 5.0 mV at tt (range -160.0 to +155.1 mV about the pedestal, slicer_dac bench), and the trim stores the nearest code. With the inputs shorted during trim (failures 2.1) the mismatch run gives untrimmed offsets of 8.9 to 59.9 mV over 20 samples at tt (at most 3.95 mV after trim), more than the 12 mV that the range was sized for. The DAC still reaches 121 to 246 mV past the outer eye edges over the corners with the lane's offsets, and 105 to 241 mV with the offsets of one mismatch sample, so the largest offset stays in range (figures ``dac_reach_top_mv`` and ``dac_reach_bottom_mv`` of the lane and model benches in the fresh-clone sign-off run of this version).
     - slicer bench over 20 mismatch samples (rows slicer_offset_trimmed and slicer_offset_untrimmed); logic bench cases trim_residual and trim_residual_flip.
   * - S3
     - medium
     - The model would carry the trimmed offset, so a sign error in the RTL trim would go unnoticed.
     - fixed
     - The parameter file holds each slicer's untrimmed offset from one mismatch sample at the bench's corner, and the lane's own offsets apart. The model bench trains on the mismatch offsets, and the logic bench checks each residual after the RTL's trim against 8 mV for offsets of both signs and with every sign flipped.
     - logic bench cases trim_residual and trim_residual_flip (row logic_failures); row model_locked at every corner.

3. Review of the first lane
===========================

The first lane was read cell by cell and rerun. The findings and their
coverage are given below.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - V1
     - high
     - At slow the pulse run stopped with timestep too small at 1.983 ns, and at slow_cold the lane run stopped at 0.5 ns, the end of the supply ramp.
     - fixed
     - Coincident source corners were 0.3 as apart after ten-digit formatting and forced a step of 3e-19 s. Times are now written exactly. The reference current now rises after the supplies, so no tail is biased in hard saturation while vcc turns (failures 1.18).
     - tests/test_sources.py (coincident corners give one breakpoint) and tests/test_lane.py (start-up order). The lane bench now runs its pulse pair and whole lane at all four corners (rows lane_bits and lane_branch_bits). A tt lane under KLU later stopped on a singular matrix in a resistor of clk_in, and the lane run now uses the default solver at the same speed.
   * - V2
     - high
     - The fast lane overran its 40-minute time-out and the tt lane took 2239 CPU seconds.
     - fixed in part
     - A 3 ps step, reduced load branches and fewer saved vectors (failures 1.21). The lane run now takes 288 symbols, so that two whole des8 words lie inside the CML window at every corner, on the default solver (failures 1.32). In the sign-off run of this version the whole lane bench, with its characterisation and training, took 1732 to 1950 CPU s a corner (slowest fast), under half of its time-out, which was raised openly from 40 to 80 minutes. The sign-off run took 211 CPU minutes, over the 120 aimed at (signoff/pending).
     - cpu_s of the lane bench at every corner and the CI log's wall time and CPU total.
   * - V3
     - high
     - The eye at ts lies on a steep flank, about 11 mV per ps, so a small error in ts moves the agreement.
     - fixed
     - The model finds ts on its own pulse on a 0.25 ps grid, and the comparison takes the model's eye at the transistors' ts with both pulses aligned on their peaks. The model bench prints the distance from ts to the phase of the widest eye.
     - row model_agreement; figure ts_to_widest_ps of the model bench.
   * - V4
     - medium
     - At fast 2 of 24 CMOS branch bits were wrong, because the des8 timing was set at tt.
     - fixed
     - des8 has one delay cell, set against the real demux output timing through clk_buf (failures 1.13).
     - cmos_branch bench at tt, fast, slow and slow_cold (0 of 64 bits wrong, at least 171.7 ps of setup and 144.3 ps of hold at slow; at tt 201 ps and 154 ps since the bench got a starting guess for the bias reference). Row lane_errors at every corner, where the lane now compares two whole des8 words that lie inside the CML window (failures 1.32).
   * - V5
     - medium
     - The bias reference and the clk_buf input pair held more than 1.6 V from collector to emitter.
     - fixed
     - A diode in the reference collector and a collector resistor on the beta helper (failures 1.20), and a cascoded clk_buf input pair (failures 1.17).
     - make headroom at slow_cold and fast, no rule broken.
   * - V6
     - medium
     - The 4 GHz demux level held 20.6 ps on phase 1 at tt.
     - fixed
     - Q-bar and I of the 4 GHz divider, Q of the 2 GHz divider, and a phase trim in each div2 (failures 1.15).
     - clock_demux bench with the trim: at least 37.2 ps either side at the 4 GHz level and 30.6 ps at the 2 GHz level over the four corners, 0 of 160 bits wrong at each. The 1 GHz margin that failed at tt was measured past the end of the run, which now goes to 9.5 ns (failures 1.33). With the bench's clock sources starting at the common mode (failures 1.42) make crossed found 22.9 ps of hold at the 2 GHz level at tt and 13.7 ps at passives_fast, while the 4 GHz level passed. The 2 GHz divider now runs on Q-bar of the 4 GHz divider (failures 1.77), and the 2 GHz level keeps 72.8 ps of hold or more at the sign-off corners.
   * - V7
     - medium
     - The lane ran on stand-in codes.
     - fixed
     - The lane bench characterises the blocks at its corner, trains the RTL on a model whose slicers carry the lane's own offsets, and runs the transistors at the trained CTLE code and the six trained threshold codes, each slicer on its own code bus.
     - rows model_locked and model_agreement at every corner. In the sign-off run of this version training locked at all four corners, and the agreement is within 20 % at every corner (README, section 2).
   * - V8
     - low
     - The CTLE's poles were not fitted.
     - fixed in part
     - The characterisation fits the COM form at every code and corner, and the model and lane benches print the fit of the kept code. On the third CTLE design (failures 1.44) the lane's kept code at slow (HF 4, LF 1) gives fp1 17.6 GHz and fp2 25.8 GHz, meeting the plan's 16 and 25 GHz, while the model bench's kept code (HF 4, LF 3, trained on mismatch offsets) gives a double pole at 21.2 GHz. These are effective values that lump the pads, the HF stage and the ctle_lf output pole, and they move with the fit's weighting.
     - ``kept_fp1_ghz`` and ``kept_fp2_ghz`` of the lane and model benches; listed in signoff/pending (ctle_pole_targets).

4. Review of the plan for training
==================================

The plan for the training logic, the model and the corners was reviewed
before that work. The findings that bear on it are given below.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - W1
     - high
     - The model's eye on a 16-point grid can be 21 mV off at ts, and the foot rule moves ts by about 4.7 ps for each 0.1 % of the peak.
     - fixed
     - The model's eye is taken at the exact instant by superposition of its 0.25 ps pulse, at the transistors' ts with the pulses aligned on the 50 % crossing of their rising flanks (Z1). The eye at the model's own ts and the difference of the two ts values are printed beside it.
     - row model_agreement at every corner.
   * - W2
     - high
     - Codes trained against mismatch offsets leave each lane threshold off centre by that offset, and both phases shared one code bus.
     - fixed
     - The lane's codes are trained on a model with the lane's own offsets and at-speed thresholds, the mismatch offsets serve the model bench and the logic bench, and each slicer has its own code bus.
     - row lane_errors at every corner; logic bench trim cases.
   * - W3
     - high
     - The compared bits need about 13 ns of lane run, so a shorter run can't bring the lane to half its time-out.
     - fixed in part
     - The saving was taken in the simulation itself (failures 1.21), and the time-out was raised openly.
     - cpu_s of the lane bench and the CI log's wall time and CPU total.
   * - W4
     - medium
     - Faults rerun their rows at the rows' corners, and a crossed process mix added as a corner would rerun the whole lane and model there.
     - fixed
     - The model-row fault is aimed at model_ber, judged at slow alone, the block-row fault at ctle_peaking_low, judged at slow in one AC sweep a code, and the logic fault at the logic bench, which has no corner. The crossed corners run from ``make crossed`` with a recorded table (``doc/corners.rst``), and no crossed mix is a corner of the configuration.
     - the [[fault]] entries of ``signoff/hurdlerx.toml``; the CI log's wall time and CPU total.
   * - W5
     - medium
     - A swapped pedestal polarity leaves the slicer bench unchanged, because that bench measures with the pedestals off, and a mis-sized CTLE switch changes no locked row while training keeps another code.
     - fixed
     - The pedestal swap (``tests/faults/slicer_pedestal_polarity.patch``) is the model-row fault: t2 can't reach its eye, training ends without lock, and model_ber at slow goes from 8.4e-34 to 0.21. The block-row fault (``tests/faults/ctle_lf_short_shelf.patch``) puts ctle_lf's shelf resistors at a tenth of their length, and ctle_peaking_low at slow goes from 2.65 to 4.70 dB. The logic fault (``tests/faults/trim_sign.patch``) stores the trims negated, and the logic bench's trim cases fail (3 failures). The layout fault (``tests/faults/ctle_hf_missing_via4.patch``) leaves Via4 out of ctle_hf's spine, which LVS catches. The figures with and without each patch come from ``signoff sim`` runs of the one bench on a patched copy, before the final layout of ctle_hf.
     - the [[fault]] entries of ``signoff/hurdlerx.toml`` and ``signoff/ctle_hf.toml``.

5. Review of the trained lane
=============================

The lane after the training, model and corner work was rerun from a fresh
clone and read block by block. Its findings bear on the sign-off's CPU time,
the sampling phase, the CTLE's bandwidth at slow, the model's agreement and
the untrimmed offsets. The table below gives each finding with its state
after this version.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - X1
     - high
     - The fresh-clone sign-off ended in SIGNOFF FAIL, because three slicer samples fell back to the default solver and timed out, and it took about 211 CPU minutes, which a 2-core machine can't finish inside CI's 120 minutes.
     - fixed in part
     - The lane's transistor pulse pair is replaced by a small-signal pulse from an AC run and a short clock run, the PRBS run uses sources that set no breakpoints, the codeword run runs at slow alone, the slicer characterisation's clock edges share their breakpoints, and no run falls back to a second solver. ``.ci/run`` prints the CPU minutes and a 2-core estimate. The slicer bench tries Newton before gmin stepping (failures 1.58). The fresh-clone run of this version took 200 CPU minutes (about 100 minutes on 2 cores), 49 of them in the OpenROAD flow of the logic, and the characterisation, the slicer samples and the flow keep it over its budget (failures 1.53, 1.58 and 1.69).
     - the CI log's CPU total and 2-core estimate, each bench's ``cpu_s`` and step figures, ``doc/profile.rst``; listed in signoff/pending (signoff_cpu_budget).
   * - X2
     - high
     - At slow_cold 2 of 432 bits were wrong with the eye open, because the lane placed the clock crossing at ts without the slicers' clock-to-sample delay and took the clock delay from a clock at 71 % duty.
     - fixed
     - Every clock source starts balanced at its common mode, and the bench clock is placed so that the crossing at the slicer plus the characterised clock-to-sample delay falls at ts.
     - row lane_errors at every corner.
   * - X3
     - high
     - The worst eye at slow was 0.206 UI wide at ts, under the 0.25 UI of row eye_width, with the COM-form poles near 14 to 16 GHz.
     - open
     - Third CTLE design (failures 1.43 and 1.44): ctle_lf at 4.55 mA a side into 44 ohm loads, an eight-unit ctle_hf input pair, smaller termination legs, which met the row on the schematic (0.320 UI). With ctle_hf drawn and extracted, its degeneration, loads and banks were changed for the lowest code's peaking and the peaking at fast (failures 1.63 to 1.65), and the eye at slow is 0.228 UI wide; listed in signoff/pending.
     - row eye_width at slow; ``kept_fp1_ghz`` and ``kept_fp2_ghz`` of the model bench.
   * - X4
     - medium
     - The model's worst eye was 21.8 % above the transistors' at slow, because the COM-form fit shapes the pulse's rising flank only roughly.
     - fixed
     - The model's waveform follows a rational fit of every code's AC response from the pad node to the slicer input; the characterisation stops when the fit moves the 0.2 % foot by more than 0.5 ps.
     - row model_agreement at every corner.
   * - X5
     - medium
     - The mismatch run gave 10 to 59 mV of offset before trim, against the 12 mV that the DAC range was sized for.
     - fixed
     - The dominant contributor was the mute twins of ctle_lf, whose area mismatch set the muted output (failures 1.50). Trim now runs with the inputs shorted, and the DAC reaches at least 105 mV past the outer eye edges at every corner against 59.9 mV of untrimmed offset at most (failures 2.1).
     - row slicer_offset_trimmed and the reported untrimmed offset; the lane bench's ``dac_reach_top_mv`` and ``dac_reach_bottom_mv`` at every corner.
   * - X6
     - low
     - The eye plot named tt at every corner, and pending figures quoted an older run.
     - fixed
     - The lane run keeps its pulse with the corner, the plot takes the corner from it, and every figure in the pending list and the README names its run.
     - the plots and the pending list.

6. Review of the plan for closing the corners
=============================================

The plan for this version was reviewed on the saved waveforms of the
fresh-clone run, with small scripts and no circuit simulation. Its findings
are given below.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - Z1
     - high
     - Both pulses stay within 0.1 % of their peak for over 2 ps, so aligning them on the peak moved the model's instant by up to a picosecond on a flank of 11 mV per ps.
     - fixed
     - The two time axes are aligned on the interpolated 50 % crossing of each pulse's rising flank, and the offset of the two peaks is printed beside the figure.
     - row model_agreement at every corner; ``peak_offset_ps`` of the lane bench.
   * - Z2
     - high
     - Characterisation and training took 757 to 1007 CPU s in every lane bench and were missing from the CPU plan.
     - fixed in part
     - The budget table adds up (``doc/profile.rst``), and the bench prints the CPU of each step. The aperture scan and the at-speed run share their breakpoints (failures 1.47), the CTLE deck runs its nominal code once, and the DC sweeps take 2.4 mV steps. Characterisation and training still take more than the 250 CPU s of the budget, most of it in operating points that go through gmin stepping (failures 1.53).
     - ``char_cpu_s`` and ``training_cpu_s`` of the lane and model benches; listed in signoff/pending (signoff_cpu_budget).
   * - Z3
     - medium
     - The PRBS run already ended at the last compared word, because the first des8 word after 7 ns was dropped at every corner.
     - open
     - cmos_div starts in a set state and the PRBS run's sources set no breakpoints, but the supply ramp clocks the divider before the state holds (failures 1.55), and the lane still settles at 3.35 ns at slow, so bits are compared from 4 ns and the run ends at 20.5 ns, after the latest second whole branch word (failures 1.56).
     - row lane_branch_bits at every corner; ``prbs_cpu_s`` of the lane bench.
   * - Z4
     - medium
     - The slicer samples took 76 to 162 CPU s on their DC searches, and three found no operating point under KLU.
     - fixed in part
     - Start levels from vcc, vdd and a Vbe that follows the temperature, no fallback to the default solver (failures 1.49), and Newton's first solve is tried before gmin stepping (failures 1.58). With the mute twins of ctle_lf gone (failures 2.1), the 20 samples at tt take 5.6 to 69.0 CPU s, 498 together (``signoff sim signoff/hurdlerx.toml slicer --corner tt`` on this version).
     - row slicer_offset_trimmed with all 20 samples, and the samples' ``cpu_s``.
   * - Z5
     - medium
     - The lane rounded the 0.2 % foot down to a 1 ps grid, which put ts 0.25 to 0.5 ps early.
     - fixed
     - The interpolated crossing (``hurdlerx/pulse.py``) serves the lane, the small-signal pulse and the model, and the small-signal pulse's crossing lay within 0.19 to 0.28 ps of the transient pulse's at all four corners.
     - the recorded comparison in ``doc/profile.rst``; row eye_height at slow.

7. Review of the built specification
====================================

The slice with the drawn HF stage, the routed logic, the four faults and the
datasheet was rerun from a fresh clone with an empty HOME on an 8-core host
and read block by block. Its findings are given below.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - P1
     - high
     - A fresh clone's ``.ci/run`` took 333 CPU minutes, which its own estimate puts at 166 minutes on 2 cores, past the 120 minutes of continuous integration. The flow took 5,504 CPU s on four threads, and those threads ran beside eight single-thread benches on eight cores, so the lanes took 1,880 to 2,341 CPU s against 1,101 to 1,329.
     - open
     - Every bench starts no more threads than signoff hands it (``hurdlerx.threads()`` from ``OMP_NUM_THREADS``, one ngspice thread a run, the flow on one thread), so ``signoff run -j N`` never runs more than N threads. The flow keeps its RTL and settings after the trials of failures 1.71 to 1.76, and Verilator builds and deck runs were trimmed (failures 1.84 to 1.86). The fresh-clone sign-off run of this version, on an idle host, took 133 CPU minutes, about 66 minutes on 2 cores, with every bench's slowest run under a third of its time-out. The flow took 1896 CPU s of it, over its own 30 CPU minutes, and 1772 CPU s in the run of the commit before with the same routing passes (failures 1.88 and section 1.5 of ``doc/profile.rst``).
     - the CPU line and 2-core estimate of ``.ci/run``, each bench's ``cpu_s``; the flow's 30 CPU minutes listed in signoff/pending (signoff_cpu_budget).
   * - P2
     - high
     - The drawn stage lost the eye width: 0.228 UI at slow (row eye_width, at least 0.25) on the kept code HF 4, LF 3, whose poles are 13.7 and 24.3 GHz.
     - fixed
     - Compact drawings with the banks beside the emitters gave no wider eye at slow (failures 2.2 to 2.4). The cause lay in ctle_lf's code form (R1 of section 9): with the shelf's depth coded, the first drawing's 256 ohm and first banks came back, and the eye at slow is 0.276 UI wide at HF 4, LF 3 (failures 2.5).
     - row eye_width at slow, and block case ctle_pole_targets in signoff/pending, whose fp2 (20.5 GHz) is still under the plan's 25 GHz.
   * - P3
     - medium
     - Trim mutes ctle_lf through twin pairs, so it cancels the twins' own offset (14 to 54 mV before trim) and not the running path's.
     - fixed
     - input_short, an sg13_hv_pmos across the ctle_hf input, is on during trim and the twins are gone. The far end idles during trim in the model and logic bench (failures 2.1).
     - rows slicer_offset_trimmed and slicer_offset_untrimmed, measured with the inputs shorted on all 20 samples; the model bench's ``dac_reach_top_mv`` and ``dac_reach_bottom_mv`` at every corner against the untrimmed offsets.
   * - P4
     - medium
     - make crossed got 2 of 32 branch bits wrong at passives_fast, and clock_demux held 13.7 to 29.7 ps at the 2 GHz level at four crossed corners, under 30 ps.
     - fixed
     - The 2 GHz divider runs on Q-bar of the 4 GHz divider, which centres the 2 GHz level (failures 1.77), and the cml2cmos replica and sinks are wider, which lowers the common mode of the CMOS pairs at ss and 110 °C (failures 1.78).
     - the table of ``make crossed`` in ``doc/corners.rst`` section 1.3, in which clock_demux keeps 30 ps or more at both levels and cmos_branch gets every bit right at each crossed corner; the slicer's pedestal at DAC code 0 there is a separate open case, crossed_slicer_pedestal in signoff/pending.
   * - P5
     - low
     - The model's margin scan at slow keeps the worst eye open from 5 ps before ts to 25 ps after it, so a CDR that locks at the rule's ts has 5 ps of early margin.
     - open
     - The CDR's vote-sum bias and bounded dither come with the CDR.
     - the CDR rows, listed in signoff/pending until the CDR is built.
   * - P6
     - low
     - ``make lane`` on a fresh clone printed nothing after the layout, because the follower's output went to a stream sent to /dev/null.
     - fixed
     - The follower writes to the terminal, and the target ends with the bench's figures, the run folder and the exit status of ``signoff sim``.
     - ``make lane`` on a fresh clone of this version, whose progress lines reached the terminal while it ran.

8. Review of the plan for the CDR
=================================

The plan for the CDR and for closing the specification was reviewed on the
model pulses of a fresh run at slow and slow_cold. Its findings are given
below. Q1 to Q4 belong to the CDR. Its interpolator and error path are
built, and its loop logic and model are not built yet.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - Q1
     - high
     - At the rule's ts the pulse's toe is flat (0.35 mV at ts, 0.10 mV 6 ps earlier at slow), so a loop that drives h(-1) to zero has no force on the early side and slid 327 UI early in 1e6 symbols.
     - open
     - The detector balances h(1) against h(-1), whose null lies 0.7 ps after the rule's ts at slow.
     - rows cdr_locked, cdr_ppm_errors and lane_cdr_phase, listed in signoff/pending.
   * - Q2
     - high
     - A 64-step interpolator with 4 updates of latency dithers by +-3.9 ps and closes the eye on its early excursions at slow, and a code offset is undone by the loop.
     - open in part
     - pi has 128 steps of 0.98 ps, monotonic with DNL and INL within the rows at every corner (datasheet section 2.6). After a quadrant change the next code moves by at most 0.73 step (fast) between its second and sixth period (failures 3.3). The latency, Kp and the vote-sum bias belong to the loop logic, which is not built yet.
     - rows pi_dnl and pi_inl (met); rows cdr_jtol_1mhz, cdr_jtol_40mhz and cdr_ppm_errors at slow and slow_cold, listed in signoff/pending.
   * - Q3
     - high
     - A loop frozen while the thresholds are swept loses the data at 200 ppm, which moves it by 0.41 UI in one count window.
     - open
     - The loop stays closed after trim, with votes aided by the checker's PRBS7 copy during sweeps.
     - the logic bench's ppm cases and row cdr_ppm_errors, listed in signoff/pending.
   * - Q4
     - high
     - A binary interpolator code passes through codes half a period away at a carry or the wrap, so the dividers can slip a word.
     - fixed
     - pi takes a 32-bit thermometer and a Gray-coded quadrant whose sign bit flips only on the input of zero weight, retimed by a register of 34 flops inside pi. At a carry the thermometer end bit and the sign bit change together, and either order moves the clock by one step at most.
     - the pi bench, which crosses every carry and the wrap up and down with the bits skewed by 0.60 ns (the spread of the routed logic's code outputs at slow) and counts the 4 GHz divider's edges (divider_slips), and row pi_dnl.
   * - Q5
     - high
     - An lv NMOS can't short the ctle_hf input, which sits at 1.77 to 2.03 V, and a PRBS7 residual through the switch does not average out over a count window.
     - fixed
     - input_short is an sg13_hv_pmos with its well at vcc and a gate driven from 0 V to vcc, its 3.3 fF counted at the pad node, and the far end idles during trim (failures 2.1).
     - rows slicer_offset_trimmed and eye_width, and ``make headroom``, which holds hv devices to 3.0 V.

9. Review of the eye width at slow and of the CTLE's code form
==============================================================

The slice after the input short was rerun from a fresh clone and its CTLE
bench, characterisation and drawn stage were read. The findings below were
fixed in the plan and then in the design.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - R1
     - high
     - ctle_lf's code moved its shelf's frequency and kept its depth, so a 1.26 dB shelf stood in every code at slow, the HF stage had only about 2.1 dB for its lowest code, and the kept code's poles fell to 13.6 and 25.0 GHz with an eye 0.226 UI wide.
     - fixed
     - ctle_lf in the COM form, two R + C branches switched at their bottom plates, LF code 0 connecting none, 1.7 dB at LF 3 at slow, and ctle_hf back at its first drawing (failures 2.5).
     - rows ctle_peaking_low, ctle_peaking_top and eye_width at slow on the extracted stage, the block case ctle_pole_targets, and the characterisation's ctle_lf0 to ctle_lf3 GDC2 and fLF figures.
   * - R2
     - medium
     - The CTLE bench took both peaking rows at LF code 1, which moves them by the whole shelf once its depth is coded.
     - fixed
     - The bench takes the lowest code at HF 0, LF 0 and the top code at HF 7, LF 3, and prints the LF stage's gain at 8 GHz for each LF code.
     - the ctle bench's peaking_low_db, peaking_top_db and lf_gain_8g_db_0 to lf_gain_8g_db_3.
   * - R3
     - medium
     - The compact drawings were lost with their branch, so their figures can't be rerun.
     - fixed
     - Each sizing is committed on main before the next, and its failure note names the version that made its figures.
     - failures 2.5 (versions 0d60a6f and 1676106).
   * - R4
     - low
     - ctle_lf kept a vdd port that nothing inside used.
     - fixed
     - The port is gone from the cell, its benches and the lane assembly.
     - the cell and its instances.
   * - S1
     - medium
     - The ctle_lf fault cut the shelf resistors, which moves nothing at HF 0, LF 0 once no branch is connected there.
     - fixed
     - The fault ties the gates of the phase-0 larger branch's switches to vcc, so the branch is on at LF 0 (4.06 dB at the lowest code on the extracted stage at slow, against 3 dB).
     - the fault entry on row ctle_peaking_low at slow.
   * - S2
     - low
     - An off switch's bottom plate followed its emitter up after the supply ramp (1.68 V at fast), over the 1.32 V rule, and ``make headroom`` read only an operating point.
     - fixed for ctle_lf, open for the CMOS branch
     - Each bottom plate has a rhigh path to vss, the logic holds the LF bits high in reset, and ``make headroom`` reads every MOS device over the first 6 ns of the lane transient. That run found standard-cell flops and clock pin loads of the CMOS branch over 1.32 V every cycle (failures 2.6).
     - ``make headroom`` at fast and slow_cold, and headroom_cmos_transient in signoff/pending.
   * - S3
     - low
     - The DAC reach budget assumed one level at every LF code.
     - fixed
     - The model and lane benches take the reach at the kept code and at the kept HF code with LF 3, and print the worse.
     - dac_reach_top_mv and dac_reach_bottom_mv of the lane and model benches at fast.

10. Findings on the built slice at slow
=======================================

The two findings below were filed against the slice with the CDR circuits.

.. list-table::
   :header-rows: 1

   * - case
     - severity
     - failing case
     - state
     - fix
     - covered by
   * - T1
     - medium
     - Lowest code 3.36 dB from the CTLE input.
     - fixed
     - Floating bank-2 switch with keepers, 2.63 dB (failures 2.7).
     - ctle_peaking_low.
   * - T2
     - high
     - HF 5, LF 2 ties the kept code at slow, 0.195 UI wide.
     - fixed
     - Banks of 290, 201 and 18 fF, 0.264 UI (failures 2.8).
     - lane_hf5lf2_eye_width.
