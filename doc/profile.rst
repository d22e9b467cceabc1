.. ============================================================================
.. profile.rst    CPU time of the sign-off benches
.. ============================================================================

1. CPU time of the benches
==========================

The sign-off may run on a machine of two cores, and continuous integration
stops after 120 minutes, so the CPU time of every bench is budgeted like
power. The whole sign-off must take at most 150 CPU minutes as ``.ci/run``
measures it on a fresh clone of an 8-core host (170 with the CDR), the flow
at most 30 of them, and every bench's slowest run must stay under a third of
its time-out. Every run converges on its first solver. The figures below are
CPU seconds on the 8-core x86_64 host of the project, measured while other
runs shared it. The same deck takes up to 1.8 times the CPU of a quiet host
when every core is busy (the lane at tt took 1957 CPU s in the sign-off run
of section 1.5, beside seven other runs, against 1101 s in an earlier run on
a quieter host), so time points and Newton iterations are the stable
measure.

1.1 Budget
----------

The budget of the sign-off on an 8-core host is given below.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - CPU s each
     - CPU minutes
   * - characterisation and training, lane and model benches
     - 8
     - 220
     - 29
   * - lane pulse and clock delay
     - 4
     - 60
     - 4
   * - lane PRBS run
     - 4
     - 700
     - 47
   * - codeword run, slow
     - 1
     - 100
     - 2
   * - slicer mismatch samples
     - 20
     - 45
     - 15
   * - ctle and logic benches
     - 2
     - 120
     - 4
   * - flow
     - 1
     - 1800
     - 30
   * - layout and four faults
     -
     -
     - 15
   * - sign-off of the specification
     -
     -
     - 146
   * - pi bench, 4 corners
     - 4
     - 60
     - 4
   * - CDR model runs, 4 corners
     - 4
     - 60
     - 4
   * - lane PRBS run in CDR mode, slow
     - 1
     - 700
     - 12
   * - two CDR faults
     -
     -
     - 4
   * - sign-off with the CDR
     -
     -
     - 170

No bench starts more threads than the cores that signoff hands it. signoff
gives every command bench one core and sets ``OMP_NUM_THREADS`` to it, and
every bench takes its count of parallel runs from that variable
(``hurdlerx.threads()``), so the model and lane benches run their ngspice
decks one at a time, Verilator builds with one job, and the flow runs
OpenROAD on one thread. Every ngspice run sets ``num_threads=1``. A
``signoff run -j N`` therefore never has more than N threads running.

1.2 Model bench at tt before this version
-----------------------------------------

The model bench at tt (``signoff sim signoff/hurdlerx.toml model --corner
tt``) took 636 CPU s before the changes of this version. Its steps are given
below, from the CPU of each child process and the ngspice accounting of each
deck.

.. list-table::
   :header-rows: 1

   * - step
     - CPU s
     - work
   * - channel AC runs
     - 1
     - two AC sweeps
   * - CTLE AC runs and noise
     - 133
     - 12 AC runs and a ``.noise`` run, 13 operating points of about 1530 iterations each
   * - channel and CTLE fits
     - 8
     - Python
   * - slicer thresholds and pedestals (DC)
     - 55
     - 5 operating points, 321 and 467 sweep points
   * - slicer mismatch sample (DC)
     - 27
     - 1 operating point, 321 sweep points
   * - DAC currents and slicer noise
     - 21
     - 64 operating points, 3 ``.noise`` runs
   * - aperture scan
     - 114
     - 5686 time points over 5.375 ns, 30 s of it in the operating point (4701 iterations)
   * - thresholds at 8 GHz
     - 200
     - 12306 time points over 11.375 ns
   * - Verilator build of the training harness
     - 37
     -
   * - training run
     - 7
     - 171 us of training
   * - Verilator build of the model bench
     - 25
     -
   * - pulse and codeword runs
     - 6
     - 2,000,000 symbols

1.3 Lane PRBS run
-----------------

The PRBS run of the lane took 1270 to 1750 CPU s a corner over 18 ns in the
sign-off run before this version. The table below gives ngspice's accounting
of the run and of short copies at tt.

.. list-table::
   :header-rows: 1

   * - run
     - time points
     - rejected
     - iterations
     - load s
     - CPU s
   * - 3.5 ns at tt, PWL and PULSE sources
     - 1788
     - 4
     - 6932
     - 107.0
     - 161.4
   * - 3.5 ns at tt, sources as functions of time
     - 1197
     - 3
     - 5185
     - 94.6
     - 148.2
   * - 18 ns at tt, sources as functions of time
     - 6030
     - 3
     - 27604
     - 624.7
     - 904.2
   * - 16 ns at tt
     - 5363
     - 3
     - 24540
     - 418.2
     - 598.6
   * - 16 ns at slow
     - 5363
     - 3
     - 22610
     - 477.4
     - 701.4
   * - 16 ns at fast
     - 5366
     - 7
     - 31299
     - 632.5
     - 868.8
   * - 16 ns at slow_cold
     - 5367
     - 3
     - 31086
     - 557.5
     - 775.2

Device evaluation (the load time) is about two thirds of the analysis time.
Breakpoints of the PWL and PULSE sources added 49 % more time points but only
about 9 % of the CPU, because the short steps after a breakpoint converge
quickly. The 16 ns runs are those of the lane as it is now: the divider
starts in a state that makes the first branch word after settling whole, and
the CML comparison starts at 2.5 ns. Under KLU a 4.5 ns copy at tt ran
through with the factorisation and solve falling from 8.3 to 2.6 ms an
iteration (141 against 148 CPU s for 3.5 ns on the default solver), but the
lane stays on the default solver, because KLU once met a singular matrix in
clk_in (failures 1.38).

1.4 Small-signal pulse against the transient pulse
--------------------------------------------------

The lane's sampling phase rests on the small-signal pulse, which an AC run
of the front end gives in a minute or less, where the transient pulse pair
(a pulse run less a baseline run, 2 x 5.5 ns) took 430 to 850 CPU s a
corner. The two were compared at every corner on the CTLE of this version
at the codes that training kept in a lane run, with ``python3 -m
hurdlerx.lane --corner X --codes HF LF T0 .. T5 --compare-pulses``. The
table below gives the interpolated 0.2 % crossing of each pulse after the
pulse start, from the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - codes (HF, LF)
     - small-signal (ps)
     - transient (ps)
     - difference (ps)
     - CPU s, small-signal and transient
   * - tt
     - 6, 2
     - 462.823
     - 462.564
     - 0.259
     - 70, 400
   * - slow
     - 4, 0
     - 465.124
     - 464.913
     - 0.210
     - 92, 383
   * - fast
     - 7, 1
     - 461.038
     - 460.843
     - 0.195
     - 22, 460
   * - slow_cold
     - 6, 3
     - 463.640
     - 463.359
     - 0.282
     - 7, 223

Every difference lies within the 0.5 ps that the plan allows. On the CTLE of
the previous version the differences were 0.124 to 0.214 ps. The AC run's
CPU includes its operating point, which at tt and slow comes from a held
transient and gmin stepping.

1.5 Sign-off run of this version
--------------------------------

The sign-off run of this version's circuits (``.ci/run`` on a fresh clone
of 5d46b61 with an empty HOME, 8 cores, nothing else running on the host)
took 3024 s of wall time to its verdict, SIGNOFF OPEN, and ``.ci/run``
measured 212 CPU minutes, about 106 minutes on 2 cores. The benches took
the CPU seconds below, from their own ``cpu_s`` figures, and every bench
simulates ctle_hf from its extracted layout.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s each
     - CPU minutes
   * - lane: characterisation and training
     - 4
     - 296 to 498
     - 25.5
   * - lane: small-signal pulse and clock run
     - 4
     - 56 to 142
     - 6.6
   * - lane: PRBS run of 20.5 ns
     - 4
     - 685 to 897
     - 52.8
   * - lane: second lane at slow, HF 5, LF 2 (pulse and PRBS run)
     - 1
     - 663
     - 11.1
   * - model: characterisation, training and budget
     - 4
     - 274 to 459
     - 23.4
   * - pi: code sweep and carry runs
     - 4
     - 152 to 182
     - 11.3
   * - slicer mismatch samples
     - 20
     - 61 to 88
     - 24.2
   * - flow: OpenROAD flow of the logic, one thread
     - 1
     - 1802
     - 30.0
   * - faults with their own cpu_s (pi and slicer pedestal)
     - 5
     - 143 to 438
     - 18.0
   * - the rest: ctle_hf configuration, ctle and logic benches, other faults, model builds
     -
     -
     - about 9

The sign-off is over its budget of 170 CPU minutes with the CDR, and the
flow lies 2 CPU s over its own 30 minutes (row signoff_cpu_budget of
``signoff/pending``). Against the run of 4024e64 (222 CPU minutes, lane
PRBS runs 713 to 1069 CPU s, flow 2173 s), the lane and the flow took less
CPU, while the slicer samples took 24.2 CPU minutes where most of them took
6 to 18 s before: with rshunt at 1e9 ohm in the slicer decks, which mended
an operating point lost under KLU (design failures, 2.9), every sample goes
through gmin stepping. On copies of this run's 20 trim decks at 1e10 ohm
without KLU, 15 samples solved in 7 to 33 CPU s and the other five took
169 to 175 CPU s in gmin stepping, about 1000 CPU s in all against 1450, so
the default solver was not taken for the trim decks: the slowest sample
would double.
Every bench's slowest run stays under a third of its time-out (lane 1792
CPU s at slow against 120 minutes, model 459 s against 40, pi 182 s against
30, slicer sample 88 s against 15, flow 1802 s against 120 minutes).

1.6 Flow of the logic
---------------------

The flow takes its thread count from ``OMP_NUM_THREADS``, which signoff
sets to the one core it hands the flow bench, and passes it to every
OpenROAD step. On one thread the flow keeps the RTL and the settings of
failures 1.69 and 1.70, because the trials of failures 1.71 to 1.76 routed
no faster or missed setup. A whole run on one thread (``OMP_NUM_THREADS=1
bash flow/run.sh`` on the tree of this version, beside other runs at a load
of 3 to 5 on 8 cores) gave the same detailed-routing passes and the same
figures as the run on four threads. Its steps are given below, with the CPU
from the flow's own logs.

.. list-table::
   :header-rows: 1

   * - step
     - CPU s
     - result
   * - synthesis
     - 65
     - 21,361 cells placed later, with the padding
   * - floorplan and placement
     - 172
     - 45 % utilisation, place density 0.60
   * - clock tree and timing repair
     - 75
     -
   * - global routing and antenna check
     - 89
     -
   * - detailed routing
     - 2723
     - five passes, 5,127, 1,306, 1,080, 6 and 0 violations
   * - antenna repair and second routing
     - 570
     - 7 antenna violations, 12 diodes, four passes, 154, 6, 1 and 0 violations
   * - fill, merge and reports
     - 41
     - 0 violations, setup and hold slack 0.050 and 0.196 ns at slow, 0.870 and 0.077 ns at fast
   * - pin access, and the slow and fast reports of ``run.sh``
     - 216
     -
   * - whole flow (``cpu_s``)
     - 3951
     -

The flow took 66 CPU minutes on one thread in that run, beside other runs,
and 1963 CPU s (33 minutes) with the same figures in the sign-off run of the
version before on an idle host, over the 30 of the budget either way. With
the reset value of the LF code changed in the logic, the block holds 21,377
cells and routes through five passes (5,162, 1,202, 892, 2 and 0
violations), then three antenna violations and a reroute through four
(50, 10, 7 and 0), with setup and hold slack of 0.108 and 0.147 ns at slow
and 0.904 and 0.056 ns at fast. That took 1802 CPU s in the fresh-clone
run of section 1.5, and between 1772 and 2209 CPU s in the earlier
fresh-clone runs that this file names. It is the
longest single run of the sign-off, so its time-out is the 120 minutes of
continuous integration. Three detailed-routing passes of 13 to
15 CPU minutes each take most of it, and a reroute of the whole block after
antenna repair takes 9.5 more.

1.7 Characterisation and training
---------------------------------

Characterisation and training take the same steps in the model and lane
benches. They were measured on the model bench at slow and tt
(``signoff sim signoff/hurdlerx.toml model --corner slow`` and ``--corner
tt``, schematic, ctle_hf from its extracted layout), once on the tree before
this version and once after it. Every ngspice deck and every figure of the
bench is the same in both runs, down to the trained codes (HF 4, LF 3 at
slow and HF 6, LF 3 at tt). The CPU of each step is given below. The
columns before are the bench's own step figures, which do not split the
characterisation into decks. The columns after add the CPU of each ngspice
deck (``deck_NAME_cpu_s``, from the child's own accounting).

.. list-table::
   :header-rows: 1

   * - step
     - slow before
     - slow after
     - tt before
     - tt after
   * - channel and CTLE decks
     -
     - 104.7
     -
     - 182.6
   * - channel and CTLE fits
     -
     - 43.8
     -
     - 40.3
   * - channel, CTLE and fits together
     - 134.3
     - 148.5
     - 228.6
     - 223.0
   * - slicer thresholds and pedestals, one mismatch sample (DC)
     -
     - 97.4
     -
     - 13.7
   * - DAC currents and slicer noise
     -
     - 69.1
     -
     - 25.7
   * - aperture scan
     -
     - 124.4
     -
     - 67.4
   * - thresholds at 8 GHz
     -
     - 201.2
     -
     - 183.9
   * - slicer decks together
     - 416.6
     - 492.5
     - 250.3
     - 291.2
   * - Verilator build of the training harness
     - 38.3
     - 34.3
     - 37.7
     - 32.0
   * - training run
     - 16.7
     - 13.6
     - 10.9
     - 18.0
   * - Verilator build of the model bench
     - 19.7
     - 12.5
     - 21.1
     - 14.8
   * - characterisation and training
     - 605.9
     - 688.9
     - 527.4
     - 564.2
   * - whole bench
     - 631.6
     - 709.2
     - 549.3
     - 579.7

The runs after the change shared the host with a lane bench and other runs,
at a load of 9 to 12 on 8 cores for much of the time against about 6
before, so the unchanged slicer decks took 16 to 18 % more CPU. The builds are
better compared apart from the bench. There the harness build fell from
44 to 24 CPU s and its training run from 15.0 to 12.5 s (failures 1.84),
and the model build from 23 to 12 s (failures 1.85), about 30 CPU s a bench
run.

The characterisation and training stay near three times over the 220 CPU s
that the plan allows a run. Two things hold most of it. Every operating
point goes through gmin stepping at slow, and at tt through Newton, failed
dynamic gmin stepping and true gmin stepping: the CTLE deck's 13 operating
points take about 100 CPU s at slow and 180 s at tt, and the noise deck's
three take 56 s at slow, and no start tried so far lets Newton converge
(failures 1.81, 1.82). The two clocked decks take 326 CPU s at slow and 251
s at tt over 5.375 and 11.375 ns, and their step limit cannot be raised
(failures 1.83). The fits spend 40 CPU s, nearly all in the 2263
least-squares solves of 73 vector fits (41 channel delays and 32 chain
codes, 30 iterations each). The channel's poles still move by up to 4 % an
iteration at the end, so fewer iterations would move the fit.
