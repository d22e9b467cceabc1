.. ============================================================================
.. datasheet.rst    hurdlerx receiver slice datasheet
.. ============================================================================

=======================================
hurdlerx 32 Gb/s PAM4 receiver slice
=======================================

1. Description
==============

hurdlerx is a 16 GBd PAM4 receiver slice (32 Gb/s) in IHP SG13G2. The data
path from the pads to sixteen 2 Gb/s streams is npn13G2 CML at 2.5 V
(``vcc``). A CMOS 1:8 on sg13_lv devices at 1.2 V (``vdd``) turns the
streams into a 128-bit word at 250 MHz, and the SystemVerilog training logic
trims the slicers, trains the thresholds and the CTLE code, and delivers a
256-bit word at 125 MHz. Equalisation is a two-stage CTLE in the COM form
and nothing else, because RS(544,514) follows and the error bursts of a DFE
would cost more than its gain in raw errors.

The slice is half rate. Three slicers on each of two clock phases decide the
three PAM4 thresholds at 8 GHz, a thermometer-to-Gray decoder per phase
gives the MSB and LSB, and four 1:4 demuxes clocked from a divider chain
give the sixteen streams.

The HF stage of the CTLE (``ctle_hf``) is drawn and simulated from its
extracted layout. Every other block is simulated as a schematic with
estimated wire loads, and the training, error-rate and codeword figures come
from the real-number model, whose parameters are characterised from the
blocks at the same corner. Each figure below says which of these it comes
from and which run made it.

The following diagram shows the blocks. Each box is one subcircuit.

::

   pad+ESD -> rx_term -> ctle_hf -> ctle_lf =+=> out0 -> slicer x3 (phase 0) -> gray_dec -> demux4 x2 -+-> 16 x 2 Gb/s CML
   (200 fF)  (100 ohm)  (code 3b)  (code 2b) |      |          (thr_dac each)                           |     |
        input_short (mute)                   |      +-> error slicer e0 (dLev) -> demux2 -> demux2 -> err0 (2 Gb/s)
                                             +=> out1 -> slicer x3 (phase 1) -> gray_dec -> demux4 x2 -+     +-> cml2cmos -> des8 (one branch on
                                                    +-> error slicer e1 (dLev) -> demux2 -> demux2 -> err1 (2 Gb/s)   transistors, seventeen as loads)
   8 GHz I -> clk_in -+                                    ^                                  ^
                      +-> pi (code bus) -> clk_tree -------+-> div2 (4 GHz I/Q) -> div2 (2 GHz I/Q) -> div2 (1 GHz) -> clk_buf -> cml2cmos -> cmos_div
   8 GHz Q -> clk_in -+
   bias: one reference current in, one tail line (vbt) out to every block

   des8 words (128 bits, 250 MHz) -> hurdlerx_logic -> 256-bit word at 125 MHz
                                           +-> CTLE codes, mute, pedestal enable, 36 threshold code bits

The phase interpolator (``pi``) mixes two quadrature 8 GHz clocks into the
one clock that clk_tree distributes, so the slicers, the dividers, the
demuxes and des8 all follow the interpolated phase. One error slicer a phase
compares the CTLE output with the top level dLev, and two demux2 levels keep
one error sample in four of each phase for the Mueller-Muller phase detector
of the logic. In the lane the interpolator runs at a fixed code and the
bench places its I and Q clocks so that the sampling instant falls at ts.

Only one of the eighteen cml2cmos and des8 branches (sixteen of data, two
of the error path) is simulated on transistors. The other seventeen are
represented by their input stages and clock pins as loads, and the energy
figure counts the transistor branch eighteen times.

2. Pins and levels
==================

2.1 Supplies and bias
---------------------

The slice uses the supplies below. Their ranges are those of the corners in
section 5.

======== ========= ===========================================================
supply   nominal   used by
======== ========= ===========================================================
``vcc``  2.5 V     every npn13G2 block, the cml2cmos input stages
``vdd``  1.2 V     des8, cmos_div, the cml2cmos outputs, code and DAC switches
``vss``  0 V       common ground
======== ========= ===========================================================

The bias block takes one reference current on ``iref`` and drives one line,
``vbt``. A tail of k units is an npn13G2 with ``Nx=k`` on ``vbt`` over an
rsil emitter resistor of ``w=k*1u l=30.8u``, and one unit carries about
0.5 mA.

2.2 Analog pins
---------------

The pins of the analog slice are listed below. Code inputs are CMOS levels
and are driven by the training logic.

================================= ===== ==================================================================
pin                               dir   function
================================= ===== ==================================================================
``rxpadp``, ``rxpadn``            in    data pads, 100 ohm differential termination, centre tap near 1.9 V
``ckp``, ``ckn``                  in    8 GHz I clock, 100 ohm termination, AC coupled
``cqp``, ``cqn``                  in    8 GHz Q clock, a quarter period after I, as ``ckp``, ``ckn``
``t31`` to ``t0``, ``g1``, ``g0``  in    code bus of pi (section 2.6), in the lane ``pt*`` and ``pg*`` after the register
``clk`` of pi                     in    bus clock of pi's register, CMOS, rising edge
``iref``                          in    reference current, 0.5 mA
``hf2`` to ``hf0``                in    ctle_hf code
``lf1``, ``lf0``                  in    ctle_lf code
``mute``                          in    CTLE input shorted, for the offset trim
``ped``                           in    pedestals of the outer slicers on, +-118 mV at tt
``th{p}{k}_5`` to ``th{p}{k}_0``  in    DAC code of slicer i = 3p + k, two's complement, bit 5 the sign
``te{p}_5`` to ``te{p}_0``        in    DAC code of the error slicer of phase ``p``, pedestal up
``q0`` to ``q7`` of each des8     out   eight consecutive bits of one stream, ``q0`` the earliest
``clk250``                        out   des8 word clock from cmos_div
================================= ===== ==================================================================

Each pad carries 200 fF of pad and ESD capacitance. The bench drives the
pads from 50 ohm per side with 800 mVppd, 20 ps edges (20 to 80 %) and a
level mismatch ratio of 0.95, and the clock from 50 ohm per side with 0.4 V
peak-to-peak per side. The slicer's threshold is 5.1 mV per DAC code at tt,
plus the pedestal of 118 mV on the outer slicers (t0 low, t2 high), and its
output is high when the differential input lies above the threshold. Both
scale with the preamp's load resistor. The table below gives them at each
corner, from the slicer characterisation of the model and lane benches
(``signoff sim signoff/hurdlerx.toml model --corner tt,fast,slow_cold`` and
``lane --corner slow`` on fa92fd0, at DC).

=========== ============== ==============
corner      DAC step (mV)  pedestal (mV)
=========== ============== ==============
tt          5.14           117.6
slow        6.71           160.5
fast        4.17           90.0
slow_cold   4.63           114.2
=========== ============== ==============

2.3 Levels between blocks
-------------------------

The blocks meet at the levels below. Differential pairs end in ``p`` and
``n``, and ``p`` above ``n`` is a logic one.

======== ========================================== ======================================================
level    single-ended                               used for
======== ========================================== ======================================================
L1       high ``vcc``, low ``vcc - 0.25 V``          slicer, gray_dec and demux2 data (500 mVppd)
L2       L1 less one Vbe (about 0.9 V)               clk_tree and div2 clock outputs into latches and dividers
linear   common mode near ``vcc - 0.2 V``            ctle_lf outputs into the slicers
CMOS     0 or ``vdd``                                codes, mute, pedestal enables, cml2cmos and des8 data
======== ========================================== ======================================================

Phase-0 slicers sample on the rising edge of the clock and phase-1 slicers
take the same clock with ``p`` and ``n`` swapped. The divider chain runs from
8 to 4, 2 and 1 GHz. The 2 GHz div2 is clocked by Q-bar of the 4 GHz div2
and the 1 GHz div2 by I of the 2 GHz div2.
The phase-0 demux banks take Q-bar of the 4 GHz divider and the phase-1
banks its I, and all four take Q of the 2 GHz divider. One cmos_div serves
all sixteen des8 blocks, so every branch starts on the same word boundary.
Inter-block nets carry estimated wire capacitance of 0.2 fF/um over the
lengths below.

=============================== ==========
net                             length
=============================== ==========
pad to termination              30 um
ctle_hf to ctle_lf              100 um
ctle_lf output to its preamps   100 um
clock to each slicer            200 um
slicer to decoder               100 um
decoder to demux                150 um
demux to cml2cmos               300 um
=============================== ==========

2.4 Logic ports
---------------

The ports of the training logic (top ``hurdlerx_logic``) are listed below.
Slicer ``i = 3p + k`` serves phase ``p`` and level ``k``, where ``k = 0`` is
the lowest threshold.

=============== ====== ===== ==========================================================
port            width  dir   function
=============== ====== ===== ==========================================================
``clk250``      1      in    des8 word clock
``rst_n``       1      in    asynchronous reset, active low, released synchronously
``des_word``    128    in    stream ``s = 8p + 4b + k'`` at ``[8s+7:8s]``, bit 0 earliest
``des_toggle``  1      in    inverted with every des8 word
``reg_addr``    8      in    register address, on ``clk125``
``reg_wdata``   32     in    register write data
``reg_write``   1      in    write strobe, one ``clk125`` cycle
``reg_read``    1      in    read strobe, data one cycle later
``reg_rdata``   32     out   register read data
``clk125``      1      out   control clock, ``clk250`` divided by two
``hf_code``     3      out   to ``hf2`` to ``hf0``
``lf_code``     2      out   to ``lf1`` and ``lf0``
``mute``        1      out   to ``mute``, high during trim
``ped_en``      1      out   to ``ped``
``thr_codes``   36     out   slicer ``i`` code at ``[6i+5:6i]``, to ``th{p}{k}_5`` to ``_0``
``word``        256    out   symbol ``n`` (0 earliest) at ``[2n+1:2n]`` as MSB, LSB
``word_valid``  1      out   PRBS7 checker in sync, ``word`` in symbol order
``locked``      1      out   thresholds applied
``error``       1      out   training ended in a time-out or error state
=============== ====== ===== ==========================================================

``clk125`` is generated by one flop toggling on ``clk250`` and is declared
as a generated clock on a root buffer after that flop (section 4.4). Each
clock domain has its own reset synchroniser, and every flop is reset.

2.5 CTLE codes
--------------

ctle_hf takes a 3-bit code that switches its emitter capacitor banks (290,
201 and 18 fF a side) and moves its zero, and ctle_lf takes a 2-bit code that switches two
R + C branches (1:2) from its emitters to vss and sets its shelf depth. Both
keep their DC gain at every code, and LF code 0 connects no branch. In reset
the logic holds both LF bits high, so every branch is on while the supplies
come up. The codes in the COM form are given below.

.. include:: ctle_hf.rst
   :start-after: .. part: codes
   :end-before: .. part: codes end

2.6 Phase interpolator and error path
-------------------------------------

The interpolator takes the I and Q clocks from two clk_in cells, each
through a follower and an attenuator that cuts it to about 80 mVppd and
rounds it towards a sine. Four npn13G2 pairs (I+, I-, Q+ and Q-) share rsil
loads, and each of 32 unit sinks of 40 uA feeds one of them through its own
switches, so the weights always sum to 32 units. A limiting stage puts the
mixed clock back at L1 for clk_tree. Every tail also carries two units of
idle current, which the + and - pairs of an input share and which cancels at
the output, so that an idle pair is ready for its first unit.

The code reaches the interpolator on a bus on which every change of one
code moves exactly one unit. For code ``c`` (0 to 127, one step of 125/128 ps,
increasing code moving the clock later) the quadrant is ``q = c >> 5`` and
the number of units on Q is ``n = c & 31`` for even ``q`` and ``32 - (c & 31)``
for odd ``q``. The bus is given below.

=============== ================================================================
bits            value
=============== ================================================================
``t31`` to ``t0``  ``t<j>`` high for ``j < n``, unit ``j`` on Q
``g1``, ``g0``     Gray-coded quadrant ``q ^ (q >> 1)``, ``g0`` high for I-, ``g1`` high for Q-
=============== ================================================================

At a quadrant carry and at the wrap one end bit of the thermometer and one
sign bit change together, and the sign flips on the input whose weight is
zero, so a skew between the two moves the clock by one step at most. A
binary code would pass through codes half a period away at a carry and
invert the clock. A register of 34 flops inside pi retimes the bus on the
rising edge of its ``clk``, so its bits reach the switches together, and the
bus clock must keep running because the flops hold their state dynamically.
After a quadrant change the clock settles within a few periods. The pi
bench holds the first two codes of every quadrant for six periods, and in
the sign-off run their delay moved by 0.19 to 0.73 steps over the corners
(fast the most) after the edge that a two-period window reads (design
failures 3.3).

The error slicers are the slicer and thr_dac cells of the data path with
the up pedestal on, clocked with their phase's data slicers from two more
outputs of clk_tree. In the lane their codes put dLev half a level spacing
above the t2 threshold of their phase. Each error slicer feeds two demux2
levels on the clocks of that phase's banks, which keep their ``o0`` outputs,
so ``err0`` and ``err1`` carry the error samples of the symbols of streams
``s0m0`` and ``s1m0``, a pair of adjacent symbols in every eight. Each feeds
one cml2cmos and des8 branch, which adds 16 bits to the word at 250 MHz. The
lane bench compares the error samples with the received symbols: a sample
of a symbol below the top level must read low.

3. Registers
============

The registers are 32 bits wide at byte addresses and are read and written on
``clk125`` with one-cycle strobes. Unlisted addresses and bits read as zero.
Edges and centres are search codes, before the trim is added. The register
map is given below.

========= ================ ==== ==================================================================
address   name             type fields
========= ================ ==== ==================================================================
0x00      ``ID``           R    0x48580001
0x04      ``CONTROL``      W    [0] restart training (in ``LOCKED`` or an error state), [1] clear ``ERROR_COUNT``
0x08      ``STATUS``       R    [3:0] state, [4] locked, [5] error, [6] checker in sync, [8:7] rotation,
                                [11:9] slicer named by a time-out, [15:12] state that ran out of budget
0x0C      ``CTLE``         R    [2:0] ``hf_code``, [4:3] ``lf_code``, [12:8] kept code, [22:16] kept worst width
0x10      ``ERROR_COUNT``  R    symbol errors while locked, saturating
0x14      ``STEPS``        R    [15:0] count windows since reset or restart
0x18      ``LOCK_TIME``    R    ``clk125`` cycles from reset release to lock or error
0x1C      ``ERROR_FLAGS``  R    [0] any time-out, [1] ``TIMEOUT_TRIM``, [2] ``TIMEOUT_SEARCH``, [3] ``TIMEOUT_STEPS``,
                                [4] ``ERROR_NO_EYE``, [5] ``ERROR_NO_SYNC``, [6] ``ERROR_NO_DATA``,
                                [7] ``ERROR_WORD_CLOCK``, sticky until restart
0x20+4i   ``SLICER_i``     R    [5:0] trim, [13:8] applied code, [14] low edge at full scale,
                                [15] high edge at full scale, [22:16] low edge, [30:24] high edge
0x40+4i   ``NOMINAL_i``    R    [6:0] low edge, [14:8] high edge, [16] eye open, all at the nominal code
========= ================ ==== ==================================================================

4. Training
===========

4.1 Sequence
------------

Training starts when reset is released and needs a Gray-coded PRBS7
(x^7 + x^6 + 1) from the far end. Every step writes the codes, waits ten
``clk125`` words (80 ns) for the lane and the pipeline, and counts 1024
symbols of each phase over the same 2048 pattern positions. A step takes
about 31 ``clk125`` cycles (250 ns). A count is in band when it lies within
4 of the count expected above that slicer's threshold.

The sequencer states are listed below. Each state has a budget, and an
overrun ends in ``TIMEOUT_STEPS``, which records the state that overran.

==== ==================== ======================== ===========================================
code state                budget                   leaves to
==== ==================== ======================== ===========================================
0    ``START``            16 cycles                ``TRIM``
1    ``TRIM``             16 steps                 ``SYNC``, ``TIMEOUT_TRIM``
2    ``SYNC``             2048 cycles              ``SEARCH``, ``ERROR_NO_SYNC``, ``ERROR_NO_DATA``
3    ``SEARCH``           2048 steps               ``APPLY``, ``TIMEOUT_SEARCH``, ``ERROR_NO_EYE``
4    ``APPLY``            16 cycles                ``LOCKED``
5    ``LOCKED``           31 all-zero words        ``ERROR_NO_DATA``
==== ==================== ======================== ===========================================

``TRIM`` runs with ``mute`` high, which shorts the CTLE input, and the pedestals off. The far end must idle at its common mode meanwhile, because the short's 0.6 to 1.4 kohm does not suppress a driven input. Each slicer's offset
is found by a six-step binary search for the highest code at which the
slicer is high for more than half of the symbols, and one more step on the
neighbouring code, 14 steps for all six slicers. ``SYNC`` finds the PRBS7
phase and the demux rotation. ``SEARCH`` sweeps all 64 search codes of every
slicer at the nominal CTLE code (HF 7, LF 1), then visits the other 31 codes
in an order in which consecutive codes are adjacent, stepping each eye edge
outward from the previous centres. The code with the widest worst eye of the
six is kept, the earlier on a tie, and ``APPLY`` writes its centres plus the
trims. A typical search takes 128 steps at the nominal code and 10 to 25 at
each other code.

The sampling instant ts lies one UI after the interpolated crossing of 0.2 %
of the pulse's peak at its foot, and the bench places the slicer clock so
that the crossing at the slicer pins plus the slicers' clock-to-sample delay
falls there. Training relies on that phase and on edges no faster than 20 ps
from 20 to 80 % at slow, because the search starts with its full sweep at
the nominal code (HF 7, LF 1), whose eye is small there. At slow that
code's worst eye on the model is 25.1 mV at ts and -0.5 mV at ts + 5 ps (the
model pulse of the lane bench's characterisation at slow on 5afec3a), and
training was seen to fail with the phase 5 ps later and with 20 ps edges
taken from 10 to 90 %.

4.2 Errors and time-outs
------------------------

Training ends in one of the states below when it can't lock. Error and
time-out states hold until a restart or a reset, and a stopped
``des_toggle`` (eight ``clk250`` cycles without a change) ends any state in
``ERROR_WORD_CLOCK``.

==== ==================== ===========================================
code state                cause
==== ==================== ===========================================
8    ``TIMEOUT_TRIM``     a slicer offset lies beyond the DAC range
9    ``TIMEOUT_SEARCH``   an edge of the kept code lies beyond the DAC range
10   ``TIMEOUT_STEPS``    a state ran out of its budget
11   ``ERROR_NO_EYE``     no CTLE code has an open worst eye
12   ``ERROR_NO_SYNC``    the checker found no PRBS7 phase
13   ``ERROR_NO_DATA``    31 all-zero words in ``SYNC`` or ``LOCKED``
14   ``ERROR_WORD_CLOCK`` ``des_toggle`` stopped
==== ==================== ===========================================

4.3 Training time
-----------------

The time from reset to lock is measured by the model bench, which trains the
RTL in Verilator on the model at each corner with mismatch offsets on the
slicers. It is the row on training time in section 5.1 and is also read from
``LOCK_TIME``. The lane bench trains the same RTL on a model carrying the
lane's own offsets, and the codes that it finds are those at which the
transistor lane runs (section 5.2).

4.4 Implementation
------------------

The logic is placed and routed by the stock OpenROAD flow of the PDK
(``make flow``), which is the sign-off bench ``flow``. The flow repairs
timing at the slow corner (1.08 V, 125 °C) and the fast corner (1.32 V,
-40 °C) together, with 5 % early and late derates, a fanout limit of 8, a
150 ps setup and a 50 ps hold margin. ``clk250`` reaches its registers
through two delay cells so that its tree meets the ``clk125`` tree behind
the divider flop. After routing, the bench extracts the parasitics with
OpenRCX and reads the worst setup and hold slack of each corner in a session
of its own, together with the detailed router's violation count. These are
the flow rows of section 5.1. In the sign-off run of section 5 the routed
block holds 21,377 cells without fillers on a core of 0.62 mm² (a die of
824 by 824 µm), and the flow took 1802 CPU s on the one thread that signoff
hands it. The flow's LVS target fails as installed and is not run, so the
routed layout is not compared with its netlist here.

5. Results by corner
====================

The sign-off corners are given below. Every process section of the PDK moves
with the supplies and the temperature.

=========== ===== ===== ===== ===== ========= ========= ========
corner      MOS   RES   CAP   HBT   vcc (V)   vdd (V)   T (°C)
=========== ===== ===== ===== ===== ========= ========= ========
tt          tt    typ   typ   typ   2.5       1.2       27
slow        ss    wcs   wcs   wcs   2.375     1.14      110
fast        ff    bcs   bcs   bcs   2.625     1.26      -20
slow_cold   ss    wcs   wcs   wcs   2.375     1.14      -20
=========== ===== ===== ===== ===== ========= ========= ========

The lane bench sends 328 symbols of Gray-coded PRBS7 through the bench
transmitter, the channel (9 dB at 8 GHz) and the pads, and compares the
sixteen CML outputs and the transistor des8 branch with the sent pattern. A
short run on transistors proves no low error rate, so the error rate is an
estimate from the model with the noise and jitter that it states. The
tables of sections 5.1, 5.2, 6 and 8 are written by ``python3 -m
hurdlerx.datasheet RUN doc/results.rst`` from the sign-off run in ``RUN``
and from ``signoff/pending``, and are not edited by hand. They come from the
fresh-clone sign-off run of 5d46b61 (``.ci/run`` with an empty HOME), in
which ctle_hf is simulated from its extracted layout and every other block
from its schematic, and each row says which.

5.1 Rows of the specification
-----------------------------

.. include:: results.rst
   :start-after: .. part: corners
   :end-before: .. part: printed

5.2 Figures at every corner
---------------------------

.. include:: results.rst
   :start-after: .. part: printed
   :end-before: .. part: power

6. Power
========

Power is read from the supply current of every block group in the lane's
PRBS run, each group on its own ``vcc`` and ``vdd`` nets, and is summed over
both supplies.

.. include:: results.rst
   :start-after: .. part: power
   :end-before: .. part: open

7. Plots
========

The plots below are generated by the commands given with them. The first
four are made from the run folders of the same sign-off run as the results
of section 5, in which ctle_hf is extracted.

.. figure:: lane_eye.png

   Small-signal pulse at the CTLE output with its taps at ts, and the eye of
   the PRBS run at the CTLE output against the time from ts. Lane bench at
   slow (extracted ctle_hf), from ``python3 -m hurdlerx.plots RUN
   doc/lane_eye.png`` on the lane run's ``lane`` folder.

.. figure:: margin_scan.png

   Worst eye height of the kept code against the sampling phase, with ts and
   the phase of the widest eye marked. Model bench at slow (model, on the
   characterisation of the extracted ctle_hf), from
   ``python3 -m hurdlerx.model_plots RUN doc/training_trace.png
   doc/margin_scan.png`` on the model run folder.

.. figure:: training_trace.png

   DAC code of each slicer and the CTLE code at every step of training, from
   trim through the search to the applied code. Model bench at slow (model),
   from the same command as the margin scan.

.. figure:: pi_inl.png

   Integral nonlinearity of the phase interpolator against its code at
   every corner, centred on its error band, with the quadrant carries
   marked. pi bench of the same sign-off run (schematic), from ``python3 -m
   hurdlerx.pi_plot RUN doc/pi_inl.png`` on the run folder.

.. figure:: channel_loss.png

   Differential insertion loss of the project's channel model from an ngspice
   AC run, against its ABCD reference, with the loss at 8 GHz marked. The
   channel carries no corner, and the plot is made by ``make channel``.

.. figure:: ctle_hf_layout.png

   Drawn layout of ctle_hf, plotted with KLayout by ``make layout-png`` from
   the GDS that ``make layout`` writes with Magic.

.. figure:: logic_routed.png

   Routed training logic, Metal4 to TopMetal2, plotted with KLayout by
   ``make flow-png`` from the GDS that ``make flow`` writes.

8. Open items
=============

.. include:: results.rst
   :start-after: .. part: open
   :end-before: .. part: end
