.. ============================================================================
.. failures.rst    design failures met, with cause and fix
.. ============================================================================

1. Design failures
==================

Each entry below is a failure met while building the lane, with its cause and
the fix that was taken.

1.1 Channel fit gave NaN
------------------------

The Foster fit of the channel's skin and dielectric branches left some
branch values at zero, so the admittance 1/G became infinite and the response
was NaN. The fit is now weighted by the total loss, and branches of zero value
are dropped before the netlist is written.

1.2 CTLE gain fell at the slow corner
-------------------------------------

The first ctle_hf had rppd loads over rsil degeneration. At the slow corner
rsil rises by 43 % and rppd by 10 %, so the DC gain fell by 37 %. The loads
are now rsil, so the gain ratio tracks over corners (0.457 at tt, 0.480 at
slow, ctle bench).

1.3 CTLE pole near the zero
---------------------------

With npn13G2 Nx=2 at 2.9 mA the emitter resistance was about 33 ohm rather
than the 9 ohm of 1/gm, which put the emitter pole near 11 GHz, close to fz.
The pair is now Nx=4 with 340 ohm of degeneration and switches of twice the
width.

1.4 CTLE load underestimated
----------------------------

The first stand-in for the slicer preamp was an undegenerated pair with
500 ohm loads, and it pulled the ctle_lf gain at 8 GHz down to 1.08. The CTLE
bench now loads each output with the real slicer cells (1.30 at 8 GHz).

1.5 Shelf capacitors too large
------------------------------

A plain R + (R parallel C) shelf in ctle_lf needed about 20 pF a side,
because the shunt resistor is only a few tens of ohms. A series resistor
ahead of the capacitor bank cut that to about 4.7 pF a side.

1.6 Termination centre tap
--------------------------

A follower can't hold the centre tap at vcc - 0.6 V, because its base would
have to sit above vcc. The tap is an rppd pull-up with a one-unit sink,
decoupled by cap_cmim.

1.7 Slicer memory from self-heating
-----------------------------------

The master data pair heated with each decision (time constant about 5 ns), so
after a run of low decisions an input of +126 mV read low against a 118 mV
threshold. A run with self-heating off had no errors. The master data pair is
now Nx=4 and the master runs at 3 units with 170 ohm loads. The pedestal was
set to 113 mV at DC, which gives the required decisions at 8 GHz on the
slicer bench.

1.8 Larger preamp devices too slow
----------------------------------

A preamp of Nx=2 and a master data pair of Nx=8 slowed the preamp output, so
that full-swing transitions were decided wrongly. The preamp stays at Nx=1 and
the master data pair at Nx=4.

1.9 Operating point heated the preamp
-------------------------------------

An operating point taken with +175 mV at the slicer input heated one side of
the preamp and left about 2 mV of offset for the whole run. Slicer benches now
start with zero differential input.

1.10 Latches stall the operating point
--------------------------------------

With three or more slicers on one vbt line, and in the whole lane, gmin and
source stepping failed, because latches started at their metastable point.
Every latch of the lane now gets a .nodeset to one definite state, and
rshunt of 1e10 ohm is set.

1.11 DAC reference saturated
----------------------------

The DAC reference device sat at 0.16 V on its collector behind a weak PMOS
diode. The PMOS was widened to 4 x 10 um / 0.5 um, which puts that node at
0.61 V.

1.12 CML-to-CMOS stage stopped at slow_cold
-------------------------------------------

The first cml2cmos was a self-biased complementary stage with a tail. At
slow_cold its output never reached a full high and the 1 GHz clock stopped,
because a tail does not fit under a 0.6 V common mode at vdd 1.14 V with ss
thresholds near 0.55 V. The pairs now have no tail, each over its own current
mirror (duty cycle 49.2 to 50.1 % at tt, slow_cold and fast).

1.13 des8 sampled on the data edges
-----------------------------------

The demux data edges arrive about 60 ps after the clk1g edges, so without
delay the first flops of des8 sampled right on the edges. Two delay cells on
the data input (222 ps) give 257 ps of setup and 190 ps of hold at tt.

1.14 Demux hold margin with an assumed clock delay
--------------------------------------------------

The first demux bench assumed 60 ps from the clock source to the slicer
clock pin and lost 40 of 160 bits with no hold margin at the 4 GHz level. The
path measures 18.5 ps, and the bench now uses that figure.

1.15 4 GHz demux clock off centre
---------------------------------

The 4 GHz divider has only 19 ps of delay, so its I and Q edges lie about
30 ps from the middle of the 125 ps bits. Choosing I or Q per phase gives 34
and 21 ps of hold margin at tt. This is below the 30 ps that the plan asks for
on phase 1 and is still open.

1.16 No operating point of the whole lane
-----------------------------------------

ngspice found no operating point of the whole lane. gmin stepping, source
stepping and the transient operating point all failed or ran for many
minutes, while the front end with the CML back end, and the CMOS branch on
its own, each converged within seconds. The AC-coupled clock is balanced at
DC, so every clock pair, divider and clocked CMOS stage sits at its
metastable point in the DC solution. The lane run now starts with uic from
a 0.5 ns ramp of the supplies, the reference current and the common modes of
the transmitter and clock. Operating points of parts (pulse run, headroom)
hold every latch in one state with .ic.

1.17 CMOS clock dead at L2
--------------------------

The first lane run carried every CML bit right, but the CMOS branch never
toggled. The 1 GHz clock came from a divider output at L2, one Vbe below the
L1 input that cml2cmos is designed for, so its level shift drove the sinks
below ground. clk_buf, one current-switching stage, now brings the 1 GHz clock
back to L1. Its input pair holds 1.78 V across it at slow_cold, above the
1.6 V rule, which is listed as open.

1.18 Lane runs stop at the slow corners
---------------------------------------

At slow the pulse run stops with timestep too small in a slicer latch at
1.98 ns, where the transmitter's first edge begins, and at slow_cold the lane
run stops at 0.5 ns, the end of the supply ramp, in the termination sink.
Both are corners of piecewise-linear sources. This is still open.

1.19 CMOS branch errors at fast
-------------------------------

At fast the lane carries every CML bit, but 2 of the 24 bits at the CMOS
branch are wrong. The des8 data delay and the phase of the 1 GHz clock
against the demux outputs were set at tt only. This is still open.
