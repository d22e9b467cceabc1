* ==============================================================================
* ctle_hf.sp    split-tail degenerated pair with switched emitter capacitors
* ==============================================================================

* The loads are rsil like the degeneration, so that the DC gain holds over the
* resistor corners and temperature. vdd is in the port list only.

.subckt ctle_hf inp inn outp outn code2 code1 code0 vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
xrln    vcc   outn  vss        rsil w=3u l=33.2u         ; 80 ohm, 0.235 V drop at 2.94 mA
xrlp    vcc   outp  vss        rsil w=3u l=33.2u
xq1     outn  inp   ep    vss  npn13G2 Nx=4              ; 1/gm 22 ohm with its emitter resistance
xq2     outp  inn   en    vss  npn13G2 Nx=4
xre     ep    en    vss        rsil w=2u l=96.8u         ; 340 ohm, DC gain 80 / (170 + 22)

* ------------------------------------------------------------------------------
* Split tails
* ------------------------------------------------------------------------------
xqtp    ep    vbt   etp   vss  npn13G2 Nx=6              ; 6 units, 2.94 mA
xrtp    etp   vss   vss        rsil w=6u l=30.8u
xqtn    en    vbt   etn   vss  npn13G2 Nx=6
xrtn    etn   vss   vss        rsil w=6u l=30.8u

* ------------------------------------------------------------------------------
* Emitter capacitor banks
* ------------------------------------------------------------------------------
* Binary weights 4:2:1 per side, with each switch scaled to its capacitor for
* one Ron C of about 2 ps. The off switches still leave their drain junctions
* in series with the bank, which holds a zero near 11 GHz at code 0. Larger
* switches lower it further and raise the lowest-code peaking.
xc2p    ep    s2p              cap_cmim w=11.45u l=11.45u ; 198 fF
xc1p    ep    s1p              cap_cmim w=8.1u l=8.1u    ; 100 fF
xc0p    ep    s0p              cap_cmim w=5.7u l=5.7u    ; 50 fF
xc2n    en    s2n              cap_cmim w=11.45u l=11.45u
xc1n    en    s1n              cap_cmim w=8.1u l=8.1u
xc0n    en    s0n              cap_cmim w=5.7u l=5.7u

xm2p    s2p   code2 vss   vss  sg13_lv_nmos w=64u l=0.13u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u   ; 10 ohm
xm1p    s1p   code1 vss   vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u  ; 20 ohm
xm0p    s0p   code0 vss   vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; 41 ohm
xm2n    s2n   code2 vss   vss  sg13_lv_nmos w=64u l=0.13u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u
xm1n    s1n   code1 vss   vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50.04u
xm0n    s0n   code0 vss   vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

.ends ctle_hf
