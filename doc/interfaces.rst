.. ============================================================================
.. interfaces.rst    block ports, levels and bias of the lane
.. ============================================================================

1. Block interfaces
===================

Every block of the lane is one subcircuit in ``cells/``. The blocks meet only
at the levels and ports below, so that each can be designed and simulated on
its own bench.

1.1 Supplies and bias
---------------------

The supplies are ``vcc`` (2.5 V, HBT blocks), ``vdd`` (1.2 V, CMOS) and
``vss``. Supply ports come last in every port list, in the order
``vcc vdd vss``, and a block lists only those it uses.

The bias block turns the reference current into one line, ``vbt``. A tail of
k units is an npn13G2 with ``Nx=k`` and its base on ``vbt``, over an rsil
emitter resistor of ``w=k*1u l=30.8u`` to ``vss``. One unit is 0.49 mA at tt.
The ``vbt`` port comes just before the supplies.

1.2 Levels
----------

The following table gives the signal levels between blocks.

======== ======================================== =========================================
level    single-ended                             used for
======== ======================================== =========================================
L1       high ``vcc``, low ``vcc - 0.25 V``        data between CML blocks (500 mVppd)
L2       L1 less one Vbe (about 0.9 V)             clock inputs of latches and dividers
linear   common mode near ``vcc - 0.2 V``          CTLE outputs into the slicers
CMOS     0 or ``vdd``                              codes, mute, pedestal enables, CMOS data
======== ======================================== =========================================

Differential pairs end in ``p`` and ``n``. A positive differential signal
(``p`` above ``n``) is a logic one.

1.3 Ports
---------

The port lists below are in subcircuit order.

============ =====================================================================================
block        ports
============ =====================================================================================
bias         ``iref vbt vcc vss``
rx_pad       ``pad core vcc vss``
rx_term      ``inp inn vcm vbt vcc vss``
ctle_hf      ``inp inn outp outn code2 code1 code0 vbt vcc vdd vss``
ctle_lf      ``inp inn out0p out0n out1p out1n code1 code0 vbt vcc vss``
input_short  ``inp inn mute vcc vss``
thr_dac      ``code5 code4 code3 code2 code1 code0 ip in vbt vcc vdd vss``
slicer       ``inp inn clkp clkn outp outn code5 code4 code3 code2 code1 code0 ped_up ped_down vbt vcc vdd vss``
gray_dec     ``t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss``
clk_in       ``ckp ckn outp outn vbt vcc vss``
clk_tree     ``inp inn c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n dp dn vbt vcc vss``
pi           ``ip in qp qn outp outn t31 .. t0 g1 g0 clk vbt vcc vdd vss``
pi_core      ``ip in qp qn outp outn t31 .. t0 g1 g0 vbt vcc vdd vss``
div2         ``clkp clkn ip in qp qn vbt vcc vss``
demux2       ``dp dn clkp clkn o0p o0n o1p o1n vbt vcc vss``
clk_buf      ``inp inn outp outn vbt vcc vss``
cml2cmos     ``inp inn out vbt vcc vdd vss``
des8         ``d clk1g clk500 clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss``
cmos_div     ``clk1g clk500 clk250 vdd vss``
============ =====================================================================================

The slicer's threshold is ``5 mV x code`` (two's complement, ``code5`` the
sign) plus +118 mV with ``ped_up`` high or -118 mV with ``ped_down`` high,
and its output is high when the differential input lies above the
threshold. The pedestal is set to 113 mV at DC, which gives the 118 mV
decision at 8 GHz on the slicer bench (see the failure notes). Phase-0 slicers sample on the rising edge of ``clkp`` at 8 GHz.
Phase-1 slicers get the same clock with ``p`` and ``n`` swapped.

The termination's centre tap ``vcm`` is held by an rppd pull-up and a
one-unit sink, because a follower cannot sit 0.6 V below its collector
supply. ``cml2cmos`` biases its level shift from a replica leg of its own
and leaves ``vbt`` unconnected.

Clock outputs of ``clk_tree`` and ``div2`` are at L2, and data outputs of
``slicer``, ``gray_dec`` and ``demux2`` are at L1. The CMOS 1:8 takes its
500 MHz and 250 MHz clocks from one shared ``cmos_div``, so that all sixteen
branches start with one word boundary.

1.4 Divider chain and demux clocks
----------------------------------

The three dividers form one chain (8 to 4, 4 to 2 and 2 to 1 GHz). The
2 GHz divider is clocked by Q-bar of the 4 GHz divider, which puts its Q
edges midway between the 4 GHz outputs of the two phases, and the 1 GHz
divider by I of the 2 GHz divider. The demux banks take their clocks as
listed below, where a bar means p and n swapped.

=========================== ===================== =====================
bank                        4 GHz level (c4)      2 GHz level (c2)
=========================== ===================== =====================
phase 0, MSB and LSB        Q-bar of 4 GHz div2   Q of the 2 GHz div2
phase 1, MSB and LSB        I of the 4 GHz div2   Q of the 2 GHz div2
=========================== ===================== =====================

Output k of the bank of phase p then carries symbol n = n0 + 2(4m + k) + p,
with one n0 for all four banks. The des8 word holds eight consecutive bits of
its stream with q0 the earliest, and every q changes 246 ps after the rising
edge of clk250 (tt), so the logic captures on the falling edge.

1.5 Wire loads
--------------

Inter-block nets carry 0.2 fF/um of ``cparasitic`` in the assemblies, never
inside a block. Lengths are 30 um from pad to termination, 100 um from
ctle_hf to ctle_lf, 100 um from each ctle_lf output to its three preamps,
200 um of clock to each slicer, 100 um from slicer to decoder, 150 um from
decoder to demux and 300 um from demux to cml2cmos.
