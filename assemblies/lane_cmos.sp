* ==============================================================================
* lane_cmos.sp    CMOS branch and the loads of the other seventeen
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
* Loads of the other fifteen branches and the two error branches
* ------------------------------------------------------------------------------
* Each other demux output drives the followers of its own cml2cmos, so only
* that input stage is simulated: followers, level shift, sinks, replica leg and
* the two input pairs with their mirrors, device for device as in cml2cmos.
* Each demux output is loaded exactly as the real branch loads it, except for
* the output inverters, which it sees only through the gate-drain capacitance
* of the pairs divided by the follower's beta. The inverters and the des8 data
* input behind them are left out.
.subckt branch_input inp inn vcc vdd vss
xqfp    vcc   inp   ep    vss  npn13G2 Nx=1    ; as in cml2cmos
xqfn    vcc   inn   en    vss  npn13G2 Nx=1    ; as in cml2cmos
xrsp    ep    sp    vss        rppd w=0.5u l=19u    ; as in cml2cmos
xrsn    en    sn    vss        rppd w=0.5u l=19u    ; as in cml2cmos
xcsp    ep    sp               cap_cmim w=6u l=6u    ; as in cml2cmos
xcsn    en    sn               cap_cmim w=6u l=6u    ; as in cml2cmos
xmsp    sp    ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u    ; as in cml2cmos
xmsn    sn    ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u    ; as in cml2cmos
xqrep   vcc   vcc   erep  vss  npn13G2 Nx=1    ; as in cml2cmos
xrrep   erep  ref   vss        rppd w=0.5u l=19u    ; as in cml2cmos
xmrep   ref   ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u    ; as in cml2cmos
xmna    nmir  sn    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
xmnb    amp   sp    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
xmpm    nmir  nmir  vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
xmpo    amp   nmir  vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
xmpa    pmir  sn    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as in cml2cmos
xmpb    amp   sp    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; as in cml2cmos
xmnm    pmir  pmir  vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
xmno    amp   pmir  vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; as in cml2cmos
.ends branch_input

* Each shared clock carries the clock pins of the fifteen other des8 blocks
* and the two of the error path
* (3, 5 and 9 pins each on clk1g, clk500 and clk250), every pin as the input
* inverter of a kit flop's clock, lumped with m set to the count.
.subckt branch_pins clock vdd vss count=1
xn1 inner clock vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count} ; kit flop clock pin
xp1 inner clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count} ; kit flop clock pin
xn2 outer inner vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count} ; second clock inverter
xp2 outer inner vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count} ; second clock inverter
.ends branch_pins
xpins1g  clk1g  vdd_loads vss branch_pins count=51
xpins500 clk500 vdd_loads vss branch_pins count=85
xpins250 clk250 vdd_loads vss branch_pins count=153
xloads0m1 s0m1p s0m1n vcc_loads vdd_loads vss branch_input
xloads0m2 s0m2p s0m2n vcc_loads vdd_loads vss branch_input
xloads0m3 s0m3p s0m3n vcc_loads vdd_loads vss branch_input
xloads0l0 s0l0p s0l0n vcc_loads vdd_loads vss branch_input
xloads0l1 s0l1p s0l1n vcc_loads vdd_loads vss branch_input
xloads0l2 s0l2p s0l2n vcc_loads vdd_loads vss branch_input
xloads0l3 s0l3p s0l3n vcc_loads vdd_loads vss branch_input
xloads1m0 s1m0p s1m0n vcc_loads vdd_loads vss branch_input
xloads1m1 s1m1p s1m1n vcc_loads vdd_loads vss branch_input
xloads1m2 s1m2p s1m2n vcc_loads vdd_loads vss branch_input
xloads1m3 s1m3p s1m3n vcc_loads vdd_loads vss branch_input
xloads1l0 s1l0p s1l0n vcc_loads vdd_loads vss branch_input
xloads1l1 s1l1p s1l1n vcc_loads vdd_loads vss branch_input
xloads1l2 s1l2p s1l2n vcc_loads vdd_loads vss branch_input
xloads1l3 s1l3p s1l3n vcc_loads vdd_loads vss branch_input

* error branches, one a phase
xloade0  err0p err0n vcc_loads vdd_loads vss branch_input
xloade1  err1p err1n vcc_loads vdd_loads vss branch_input
