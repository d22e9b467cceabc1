.. ============================================================================
.. registers.rst    training logic, clocks and register map
.. ============================================================================

1. Training logic
=================

The training logic (``rtl/``, top ``hurdlerx_logic``) takes the sixteen des8
streams as one 128-bit word at 250 MHz, trims the offset of each of the six
slicers, searches the thresholds and the CTLE code, and delivers the
restored 256-bit word at 125 MHz. It is synthesisable SystemVerilog, one
module a file, with every flop reset.

1.1 Ports
---------

The ports of ``hurdlerx_logic`` are listed below. Slicer ``i = 3p + k``
serves phase ``p`` and level ``k`` (``k = 0`` is t0, the lowest threshold).

=============== ====== ===== =====================================================
port            width  dir   function
=============== ====== ===== =====================================================
``clk250``      1      in    des8 word clock
``rst_n``       1      in    asynchronous reset, active low, released synchronously
``des_word``    128    in    stream ``s = 8p + 4b + k'`` at ``[8s+7:8s]``, bit 0 earliest
``des_toggle``  1      in    inverted with every des8 word, low with the first of a pair
``reg_addr``    8      in    register address, sampled on ``clk125``
``reg_wdata``   32     in    write data
``reg_write``   1      in    write strobe, one ``clk125`` cycle
``reg_read``    1      in    read strobe, data in ``reg_rdata`` one cycle later
``reg_rdata``   32     out   read data
``clk125``      1      out   control clock, ``clk250`` divided by two
``hf_code``     3      out   CTLE HF stage code
``lf_code``     2      out   CTLE LF stage code
``mute``        1      out   CTLE input shorted, high during trim
``ped_en``      1      out   outer slicer pedestals on
``thr_codes``   36     out   slicer ``i`` DAC code at ``[6i+5:6i]``, two's complement
``word``        256    out   symbol ``n`` (0 earliest) at ``[2n+1:2n]`` as MSB, LSB
``word_valid``  1      out   PRBS7 checker in sync, ``word`` in symbol order
``locked``      1      out   thresholds applied
``error``       1      out   training ended in a time-out or error state
=============== ====== ===== =====================================================

1.2 Clocks and reset
--------------------

``clk125`` is a divided clock. One flop (``u_divider.clk125``) toggles on
every rising edge of ``clk250``, and everything but the word pairing and the
word clock watch runs on ``clk125``. The flow declares it as a clock
generated from ``clk250``, divided by two, on a root buffer placed after that
flop, because the clock tree builder stops on a generated clock at a flop
output. The pairing register that ``clk125`` samples and the word clock
watch's ``toggle_lost`` are loaded on the ``clk250`` edge where ``clk125``
falls, so they are steady for a whole ``clk125`` period, and their hold
checks move to the next launch edge. Each domain has its own reset
synchroniser, and ``clk125`` is held low in reset.

1.3 Gearbox and checker
-----------------------

Two des8 words make one 256-bit word, paired by ``des_toggle``. Within a
word, demux output ``k'`` of phase ``p`` carries symbol
``8j + 2((k' + r) mod 4) + p`` in bit ``j``, where the rotation ``r`` is
fixed by the start states of the dividers. The checker finds ``r`` while it
synchronises. It compares the 128 MSBs of each word, reordered for all four
rotations at once, with the expected Gray-coded PRBS7 (x^7 + x^6 + 1), and
slips the generator by one symbol after every word that matches under no
rotation. The compare runs one word behind the generator, so the word that
follows a slip is not judged. Four further matching words put it in sync. The same rotation
then orders ``word``, and symbol errors are counted while locked.

1.4 Sequence
------------

The sequencer states are listed below. Each state has a budget, and an
overrun ends in ``TIMEOUT_STEPS``, which records the state that overran.
Error and time-out states hold until a restart or a reset. A stopped
``des_toggle`` (eight ``clk250`` cycles without a change) ends any state in
``ERROR_WORD_CLOCK``.

==== ==================== ======================== ===========================================
code state                budget                   leaves to
==== ==================== ======================== ===========================================
0    ``START``            16 cycles                ``TRIM``
1    ``TRIM``             16 steps                 ``SYNC``, ``TIMEOUT_TRIM``
2    ``SYNC``             2048 cycles              ``SEARCH``, ``ERROR_NO_SYNC``, ``ERROR_NO_DATA``
3    ``SEARCH``           2048 steps               ``APPLY``, ``TIMEOUT_SEARCH``, ``ERROR_NO_EYE``
4    ``APPLY``            16 cycles                ``LOCKED``
5    ``LOCKED``           31 all-zero words        ``ERROR_NO_DATA``
8    ``TIMEOUT_TRIM``     held                     a slicer offset lies beyond the DAC range
9    ``TIMEOUT_SEARCH``   held                     an edge of the kept code lies beyond the DAC range
10   ``TIMEOUT_STEPS``    held                     a state ran out of its budget
11   ``ERROR_NO_EYE``     held                     no CTLE code has an open worst eye
12   ``ERROR_NO_SYNC``    held                     the checker found no PRBS7 phase
13   ``ERROR_NO_DATA``    held                     31 all-zero words in ``SYNC`` or ``LOCKED``
14   ``ERROR_WORD_CLOCK`` held                     ``des_toggle`` stopped
==== ==================== ======================== ===========================================

All-zero words are legal during trim and search, where parked and swept
thresholds can hold every slicer low, so they are only watched in ``SYNC``
and ``LOCKED``. A zero word from reset onward therefore ends in
``TIMEOUT_TRIM``, since no slicer ever reads high.

1.5 Count window
----------------

Every step of trim and search writes the codes, waits ten ``clk125`` words
(80 ns) for the lane and the pipeline, and counts 1024 symbols of each
phase. The window opens at the first even symbol at PRBS7 pattern position
0, so each step counts the same 2048 pattern positions and the expected
count above each slicer is the same number every step. The generator counts
it on the expected symbols of that window. A count is in band when it lies
within 4 of the expected count. A step takes about 31 ``clk125`` cycles
(250 ns) with its handshakes.

Slicers are read through the Gray word, and the slicers that are not
counted are parked at full scale. In trim, t2 is parked at +31 while t0 and
t1 are counted, so that the LSB is t0, and t0 is parked at -32 while t2 is
counted, so that the LSB is the inverse of t2. The MSB is t1. In the search,
t0 and t1 are counted with t2 at +31, and t2 with t0 and t1 at -32. There
the thresholds stay in order, and t0 and t2 are read from the thermometer
decode of the Gray word (t0 is MSB or LSB, t2 is MSB and not LSB), which
stays right when a large symbol passes a parked threshold.

1.6 Offset trim
---------------

Trim runs first, with ``mute`` high and the pedestals off. ``mute`` closes input_short across the CTLE input, so the slicers see the running CTLE's own offset, and the far end idles until ``mute`` falls. Pass A trims t0
and t1 of both phases and pass B trims t2 of both phases. Each pass is a
six-step binary search for the highest code at which the slicer is high for
more than 512 of 1024 symbols, and a seventh step that counts the
neighbouring code. Of the two codes the one whose count lies nearer 512 is
stored as the trim, the lower one on a tie. A slicer that is still high at
+31, or low at -32, ends in ``TIMEOUT_TRIM`` with its index. Trim takes 14
steps.

1.7 Threshold search
--------------------

Thresholds are written as search code plus trim, limited to -32 to +31, so
the search codes of slicer ``i`` run from ``max(-32, -32 - trim)`` to
``min(31, 31 - trim)``. The nominal CTLE code (HF 7, LF 1, code 29) is swept
over all 64 search codes, pass A for t0 and t1 and pass B for t2, and the
first run of in-band codes gives each slicer's low and high edge. The other
31 codes follow in the order 28, 30, 31, then HF 6 down to HF 0 with each
row taken in the direction that keeps consecutive codes adjacent (27 to 24,
20 to 23, 19 to 16, and so on). At each of them every slicer starts at the
previous open code's centres. If a slicer is out of band there, the code
scores a width of zero and the search moves on. Otherwise each edge is
found by stepping outward until the count leaves its band. An edge still in
band at the end of the range is held there and flagged. The width of an eye
is ``high - low + 1`` codes and its centre ``(low + high) / 2``, rounded
down.

A code whose worst eye is narrower than three codes scores zero as well.
Inside a closed eye the misreads of both directions can cancel, which
leaves the count in band at one or two codes. The code with the widest
worst eye of the six is kept, the earlier on a tie, and its centres plus
the trims are applied in ``APPLY``. If the kept
code has a flagged edge, training ends in ``TIMEOUT_SEARCH`` with the
slicer's index, and if no code has an open worst eye it ends in
``ERROR_NO_EYE``. A typical search takes 128 steps at the nominal code and
10 to 25 steps at each other code, about 0.2 ms in all, within the 1 ms that
the specification allows from reset to lock.

2. Registers
============

The registers are 32 bits wide at byte addresses, read and written on
``clk125`` with one-cycle strobes. Unlisted addresses and bits read as zero.
Edges and centres are search codes, before the trim is added.

2.1 Register map
----------------

The following table lists every register.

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
                                [7] ``ERROR_WORD_CLOCK``; sticky until restart
0x20+4i   ``SLICER_i``     R    [5:0] trim, [13:8] applied code, [14] low edge at full scale,
                                [15] high edge at full scale, [22:16] low edge, [30:24] high edge
0x40+4i   ``NOMINAL_i``    R    [6:0] low edge, [14:8] high edge, [16] eye open, all at the nominal code
========= ================ ==== ==================================================================
