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
* followers because it clocks four demux banks and the next divider.
xdiv4g  dvp dvn i4p i4n q4p q4n vbt vcc_divider vss div2 units=2
xdiv2g  i4p i4n i2p i2n q2p q2n vbt vcc_divider vss div2 units=1
xdiv1g  i2p i2n i1p i1n q1p q1n vbt vcc_divider vss div2 units=1

* ------------------------------------------------------------------------------
* Demux banks
* ------------------------------------------------------------------------------
* Phase 0 takes c4 = 4 GHz I and c2 = 2 GHz Q, phase 1 takes c4 = 4 GHz Q and
* c2 = 2 GHz I with p and n swapped, so all four banks share one rotation.
xbank0m msb0p msb0n i4p i4n q2p q2n s0m0p s0m0n s0m1p s0m1n s0m2p s0m2n s0m3p s0m3n vbt vcc_demux vss demux4
xbank0l lsb0p lsb0n i4p i4n q2p q2n s0l0p s0l0n s0l1p s0l1n s0l2p s0l2n s0l3p s0l3n vbt vcc_demux vss demux4
xbank1m msb1p msb1n q4p q4n i2n i2p s1m0p s1m0n s1m1p s1m1n s1m2p s1m2n s1m3p s1m3n vbt vcc_demux vss demux4
xbank1l lsb1p lsb1n q4p q4n i2n i2p s1l0p s1l0n s1l1p s1l1n s1l2p s1l2n s1l3p s1l3n vbt vcc_demux vss demux4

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

* ------------------------------------------------------------------------------
* CMOS branch on transistors
* ------------------------------------------------------------------------------
* Stream s0m0 (phase 0, MSB, output 0) goes through the one CMOS 1:8 built
* from transistors. The 1 GHz I of the last divider is its clock.
xbranch  s0m0p s0m0n bd vbt vcc_branch vdd_branch vss cml2cmos
xwbd     bd vss cparasitic c=10f
xdes     bd clk1g clk500 clk250 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 vdd_branch vss des8
xwi1p    i1p vss cparasitic c=60f
xwi1n    i1n vss cparasitic c=60f
xclock   i1p i1n clk1g vbt vcc_cmos_clock vdd_cmos_clock vss cml2cmos
xcdiv    clk1g clk500 clk250 vdd_cmos_clock vss cmos_div
xwclk1g  clk1g vss cparasitic c=100f
xwclk500 clk500 vss cparasitic c=100f
xwclk250 clk250 vss cparasitic c=100f
xwbq0    bq0 vss cparasitic c=10f
xwbq1    bq1 vss cparasitic c=10f
xwbq2    bq2 vss cparasitic c=10f
xwbq3    bq3 vss cparasitic c=10f
xwbq4    bq4 vss cparasitic c=10f
xwbq5    bq5 vss cparasitic c=10f
xwbq6    bq6 vss cparasitic c=10f
xwbq7    bq7 vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Loads of the other fifteen branches
* ------------------------------------------------------------------------------
* Each other demux output drives its own cml2cmos, whose output sees the
* data input of a des8. Their fifteen des8 blocks load the three shared
* clocks with the flop and inverter clock pins that each holds.
.subckt branch_pins clock vdd vss count=1
xn1 inner clock vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count} ; kit flop clock pin
xp1 inner clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count} ; kit flop clock pin
xn2 outer inner vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count} ; second clock inverter
xp2 outer inner vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count} ; second clock inverter
.ends branch_pins
xpins1g  clk1g  vdd_loads vss branch_pins count=45
xpins500 clk500 vdd_loads vss branch_pins count=75
xpins250 clk250 vdd_loads vss branch_pins count=135
xloads0m1 s0m1p s0m1n ds0m1 vbt vcc_loads vdd_loads vss cml2cmos
xwds0m1 ds0m1 vss cparasitic c=10f
xloads0m2 s0m2p s0m2n ds0m2 vbt vcc_loads vdd_loads vss cml2cmos
xwds0m2 ds0m2 vss cparasitic c=10f
xloads0m3 s0m3p s0m3n ds0m3 vbt vcc_loads vdd_loads vss cml2cmos
xwds0m3 ds0m3 vss cparasitic c=10f
xloads0l0 s0l0p s0l0n ds0l0 vbt vcc_loads vdd_loads vss cml2cmos
xwds0l0 ds0l0 vss cparasitic c=10f
xloads0l1 s0l1p s0l1n ds0l1 vbt vcc_loads vdd_loads vss cml2cmos
xwds0l1 ds0l1 vss cparasitic c=10f
xloads0l2 s0l2p s0l2n ds0l2 vbt vcc_loads vdd_loads vss cml2cmos
xwds0l2 ds0l2 vss cparasitic c=10f
xloads0l3 s0l3p s0l3n ds0l3 vbt vcc_loads vdd_loads vss cml2cmos
xwds0l3 ds0l3 vss cparasitic c=10f
xloads1m0 s1m0p s1m0n ds1m0 vbt vcc_loads vdd_loads vss cml2cmos
xwds1m0 ds1m0 vss cparasitic c=10f
xloads1m1 s1m1p s1m1n ds1m1 vbt vcc_loads vdd_loads vss cml2cmos
xwds1m1 ds1m1 vss cparasitic c=10f
xloads1m2 s1m2p s1m2n ds1m2 vbt vcc_loads vdd_loads vss cml2cmos
xwds1m2 ds1m2 vss cparasitic c=10f
xloads1m3 s1m3p s1m3n ds1m3 vbt vcc_loads vdd_loads vss cml2cmos
xwds1m3 ds1m3 vss cparasitic c=10f
xloads1l0 s1l0p s1l0n ds1l0 vbt vcc_loads vdd_loads vss cml2cmos
xwds1l0 ds1l0 vss cparasitic c=10f
xloads1l1 s1l1p s1l1n ds1l1 vbt vcc_loads vdd_loads vss cml2cmos
xwds1l1 ds1l1 vss cparasitic c=10f
xloads1l2 s1l2p s1l2n ds1l2 vbt vcc_loads vdd_loads vss cml2cmos
xwds1l2 ds1l2 vss cparasitic c=10f
xloads1l3 s1l3p s1l3n ds1l3 vbt vcc_loads vdd_loads vss cml2cmos
xwds1l3 ds1l3 vss cparasitic c=10f
