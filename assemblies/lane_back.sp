* ==============================================================================
* lane_back.sp    decoders, dividers, demuxes and CMOS branch
* ==============================================================================
* Top-level netlist, included after lane_front.sp.

* ------------------------------------------------------------------------------
* Decoders
* ------------------------------------------------------------------------------
xwt00p t00p vss cparasitic c=20f
xwt00n t00n vss cparasitic c=20f
xwt01p t01p vss cparasitic c=20f
xwt01n t01n vss cparasitic c=20f
xwt02p t02p vss cparasitic c=20f
xwt02n t02n vss cparasitic c=20f
xwt10p t10p vss cparasitic c=20f
xwt10n t10n vss cparasitic c=20f
xwt11p t11p vss cparasitic c=20f
xwt11n t11n vss cparasitic c=20f
xwt12p t12p vss cparasitic c=20f
xwt12n t12n vss cparasitic c=20f
xdec0  t00p t00n t01p t01n t02p t02n msb0p msb0n lsb0p lsb0n vbt vcc_decoder vss gray_dec
xdec1  t10p t10n t11p t11n t12p t12n msb1p msb1n lsb1p lsb1n vbt vcc_decoder vss gray_dec
xwm0p  msb0p vss cparasitic c=30f
xwm0n  msb0n vss cparasitic c=30f
xwl0p  lsb0p vss cparasitic c=30f
xwl0n  lsb0n vss cparasitic c=30f
xwm1p  msb1p vss cparasitic c=30f
xwm1n  msb1n vss cparasitic c=30f
xwl1p  lsb1p vss cparasitic c=30f
xwl1n  lsb1n vss cparasitic c=30f

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------
* The 8 GHz divider clock comes from clk_tree. The first divider has 2-unit
* followers because it clocks four demux banks and the next divider. Its
* 4.5 um trim caps (about 30 fF) delay I and Q by a further 16 ps, which centres
* the 4 GHz demux level (clock_demux bench at fast, slow and slow_cold).
xdiv4g  dvp dvn i4p i4n q4p q4n vbt vcc_divider vss div2 units=2 trim=4.5u
* The 2 GHz divider runs on Q-bar at 4 GHz, so its Q edges fall midway between
* the 4 GHz outputs of phase 0 and phase 1 (failures 1.77).
xdiv2g  q4n q4p i2p i2n q2p q2n vbt vcc_divider vss div2 units=1
xdiv1g  i2p i2n i1p i1n q1p q1n vbt vcc_divider vss div2 units=1

* ------------------------------------------------------------------------------
* Demux banks
* ------------------------------------------------------------------------------
* Phase 0 takes c4 = 4 GHz Q with p and n swapped, phase 1 takes c4 = 4 GHz I,
* and every bank takes c2 = 2 GHz Q, so all four banks share one rotation.
xbank0m msb0p msb0n q4n q4p q2p q2n s0m0p s0m0n s0m1p s0m1n s0m2p s0m2n s0m3p s0m3n vbt vcc_demux vss demux4
xbank0l lsb0p lsb0n q4n q4p q2p q2n s0l0p s0l0n s0l1p s0l1n s0l2p s0l2n s0l3p s0l3n vbt vcc_demux vss demux4
xbank1m msb1p msb1n i4p i4n q2p q2n s1m0p s1m0n s1m1p s1m1n s1m2p s1m2n s1m3p s1m3n vbt vcc_demux vss demux4
xbank1l lsb1p lsb1n i4p i4n q2p q2n s1l0p s1l0n s1l1p s1l1n s1l2p s1l2n s1l3p s1l3n vbt vcc_demux vss demux4

* ------------------------------------------------------------------------------
* Error decimators
* ------------------------------------------------------------------------------
* Two demux2 levels a phase on the clocks of that phase's banks, each keeping
* its o0 output, so err0 and err1 carry the error samples of the symbols of
* s0m0 and s1m0, a pair of adjacent symbols in every eight.
xwe0p   e0p   vss cparasitic c=30f
xwe0n   e0n   vss cparasitic c=30f
xwe1p   e1p   vss cparasitic c=30f
xwe1n   e1n   vss cparasitic c=30f
xedec0a e0p   e0n   q4n q4p ee0p ee0n ef0p ef0n vbt vcc_error vss demux2
xedec0b ee0p  ee0n  q2p q2n err0p err0n eg0p eg0n vbt vcc_error vss demux2 scale=0.5
xedec1a e1p   e1n   i4p i4n ee1p ee1n ef1p ef1n vbt vcc_error vss demux2
xedec1b ee1p  ee1n  q2p q2n err1p err1n eg1p eg1n vbt vcc_error vss demux2 scale=0.5
xwee0p  ee0p  vss cparasitic c=10f
xwee0n  ee0n  vss cparasitic c=10f
xwee1p  ee1p  vss cparasitic c=10f
xwee1n  ee1n  vss cparasitic c=10f
xwerr0p err0p vss cparasitic c=60f
xwerr0n err0n vss cparasitic c=60f
xwerr1p err1p vss cparasitic c=60f
xwerr1n err1n vss cparasitic c=60f

* ------------------------------------------------------------------------------
* Demux outputs, 300 um to each cml2cmos
* ------------------------------------------------------------------------------
xws0m0p s0m0p vss cparasitic c=60f
xws0m0n s0m0n vss cparasitic c=60f
xws0m1p s0m1p vss cparasitic c=60f
xws0m1n s0m1n vss cparasitic c=60f
xws0m2p s0m2p vss cparasitic c=60f
xws0m2n s0m2n vss cparasitic c=60f
xws0m3p s0m3p vss cparasitic c=60f
xws0m3n s0m3n vss cparasitic c=60f
xws0l0p s0l0p vss cparasitic c=60f
xws0l0n s0l0n vss cparasitic c=60f
xws0l1p s0l1p vss cparasitic c=60f
xws0l1n s0l1n vss cparasitic c=60f
xws0l2p s0l2p vss cparasitic c=60f
xws0l2n s0l2n vss cparasitic c=60f
xws0l3p s0l3p vss cparasitic c=60f
xws0l3n s0l3n vss cparasitic c=60f
xws1m0p s1m0p vss cparasitic c=60f
xws1m0n s1m0n vss cparasitic c=60f
xws1m1p s1m1p vss cparasitic c=60f
xws1m1n s1m1n vss cparasitic c=60f
xws1m2p s1m2p vss cparasitic c=60f
xws1m2n s1m2n vss cparasitic c=60f
xws1m3p s1m3p vss cparasitic c=60f
xws1m3n s1m3n vss cparasitic c=60f
xws1l0p s1l0p vss cparasitic c=60f
xws1l0n s1l0n vss cparasitic c=60f
xws1l1p s1l1p vss cparasitic c=60f
xws1l1n s1l1n vss cparasitic c=60f
xws1l2p s1l2p vss cparasitic c=60f
xws1l2n s1l2n vss cparasitic c=60f
xws1l3p s1l3p vss cparasitic c=60f
xws1l3n s1l3n vss cparasitic c=60f
