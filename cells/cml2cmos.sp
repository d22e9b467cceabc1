* ==============================================================================
* cml2cmos.sp    CML at L1 to a CMOS rail-to-rail output
* ==============================================================================
* The sinks copy a replica leg (diode npn, the same rppd, diode NMOS) instead of
* vbt. The shifted common mode then sits one L1 half swing below the diode NMOS
* gate and follows vcc - Vbe. vbt stays in the port list and is not used.
* The replica and the sinks are 2.7 um wide, which holds the common mode near
* 0.54 V at tt and at most 0.61 V at ss, 110 C and vdd 1.14 V. A higher common
* mode starves the PMOS pair there, the output then rises through the slow PMOS
* mirror and every 1 comes out longer (failures 1.78).

.subckt cml2cmos inp inn out vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Followers and level shift
* ------------------------------------------------------------------------------
xqfp    vcc   inp   ep    vss  npn13G2 Nx=1    ; 0.1 mA, Vce near 0.9 V
xqfn    vcc   inn   en    vss  npn13G2 Nx=1
xrsp    ep    sp    vss        rppd w=0.5u l=19u    ; 9.9 kohm, 0.99 V of shift at 0.1 mA
xrsn    en    sn    vss        rppd w=0.5u l=19u
xcsp    ep    sp               cap_cmim w=6u l=6u    ; about 55 fF, carries the edges past the shift resistor
xcsn    en    sn               cap_cmim w=6u l=6u
xmsp    sp    ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u    ; 1:1 copy of the replica, long for output resistance
xmsn    sn    ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u

* replica leg
xqrep   vcc   vcc   erep  vss  npn13G2 Nx=1    ; base at vcc, 0.125 V above the L1 mid level
xrrep   erep  ref   vss        rppd w=0.5u l=19u
xmrep   ref   ref   vss   vss  sg13_lv_nmos w=2.7u l=0.5u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u    ; wider for less Vgs, puts sp, sn at 0.54 V at tt

* ------------------------------------------------------------------------------
* Complementary input pairs
* ------------------------------------------------------------------------------
* The pairs have no tails, because a tail does not fit under a 0.6 V common mode
* at vdd 1.14 V. Each mirror compares the currents of its own pair, so the
* output still follows the difference of sp and sn.

* NMOS pair, PMOS mirror
xmna    nmir  sn    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; NMOS pair
xmnb    amp   sp    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpm    nmir  nmir  vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; carries the NMOS pair current
xmpo    amp   nmir  vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PMOS pair, NMOS mirror
xmpa    pmir  sn    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; twice the NMOS width for the hole mobility
xmpb    amp   sp    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnm    pmir  pmir  vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmno    amp   pmir  vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* The first inverter is wide in P to set its threshold where the duty cycle of
* the 1 GHz clock into the clk1g load is centred on 50 % over the corners
* (48.2 % at slow_cold to 51.8 % at passives_fast).
xmi1n   i1    amp   vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
xmi1p   i1    amp   vdd   vdd  sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u  ps=7.48u     ; duty cycle trim
xmi2n   i2    i1    vss   vss  sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u     ; fan-out near 3
xmi2p   i2    i1    vdd   vdd  sg13_lv_pmos w=6u   l=0.13u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u
xmi3n   out   i2    vss   vss  sg13_lv_nmos w=12u  l=0.13u ng=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u    ; drives about 0.3 pF of clk1g
xmi3p   out   i2    vdd   vdd  sg13_lv_pmos w=18u  l=0.13u ng=1 ad=6.12p  as=6.12p  pd=36.68u ps=36.68u

.ends cml2cmos
