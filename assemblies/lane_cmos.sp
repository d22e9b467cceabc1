* ==============================================================================
* lane_cmos.sp    CMOS branch and the loads of the other fifteen
* ==============================================================================
* Top-level netlist, included after lane_back.sp.

* ------------------------------------------------------------------------------
* CMOS branch on transistors
* ------------------------------------------------------------------------------
* Stream s0m0 (phase 0, MSB, output 0) goes through the one CMOS 1:8 built
* from transistors. The 1 GHz I of the last divider, brought back to L1 by
* clk_buf, is its clock.
xbranch  s0m0p s0m0n bd vbt vcc_branch vdd_branch vss cml2cmos
xwbd     bd vss cparasitic c=10f
xdes     bd clk1g clk500 clk250 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 vdd_branch vss des8
xclkbuf  i1p i1n k1p k1n vbt vcc_cmos_clock vss clk_buf
xwk1p    k1p vss cparasitic c=60f
xwk1n    k1n vss cparasitic c=60f
xclock   k1p k1n clk1g vbt vcc_cmos_clock vdd_cmos_clock vss cml2cmos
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
