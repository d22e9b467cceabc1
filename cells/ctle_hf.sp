* ==============================================================================
* ctle_hf.sp    split-tail degenerated pair with switched emitter capacitors
* ==============================================================================

* The loads are rsil like the degeneration, so that the DC gain holds over the
* resistor corners and temperature. vdd is in the port list only. Low loads
* at a higher current set the output pole high, and fp1 = fz (1 + gm Re / 2)
* lies about ten times above each code's zero.

.subckt ctle_hf inp inn outp outn code2 code1 code0 vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
xrln    vcc   outn  vss        rsil w=3u l=25.4u         ; 61 ohm, 0.24 V drop at 3.92 mA
xrlp    vcc   outp  vss        rsil w=3u l=25.4u
xq1     outn  inp   ep    vss  npn13G2 Nx=4              ; 1 mA a unit, 1/gm 18 ohm with its emitter resistance
xq2     outp  inn   en    vss  npn13G2 Nx=4
xre     ep    en    vss        rsil w=1u l=47.9u         ; 340 ohm, DC gain 61 / (170 + 18); 1 um halves its parasitic at the emitters

* ------------------------------------------------------------------------------
* Split tails
* ------------------------------------------------------------------------------
* Eight units of current on four devices: half the collector capacitance of
* eight devices at the emitters, which sets the peaking at code 0.
xqtp    ep    vbt   etp   vss  npn13G2 Nx=4              ; 3.92 mA, 1 mA a unit
xrtp    etp   vss   vss        rsil w=10.5u l=30.8u      ; 8 unit resistors and the larger Vbe of the denser device
xqtn    en    vbt   etn   vss  npn13G2 Nx=4
xrtn    etn   vss   vss        rsil w=10.5u l=30.8u

* ------------------------------------------------------------------------------
* Emitter capacitor banks
* ------------------------------------------------------------------------------
* Binary weights 4:2:1 per side. The range spans the zero from slow, where the
* middle codes equalise the channel, to fast, where the top code does. The
* large switch keeps Ron C at 2 ps for the codes used at slow; the two small
* ones are half the size of their weight, 4.5 ps, so that their drain
* junctions, in series with the bank when off, add little peaking at code 0.
xc2p    ep    s2p              cap_cmim w=12.01u l=12.01u ; 218 fF
xc1p    ep    s1p              cap_cmim w=8.54u l=8.54u  ; 110 fF
xc0p    ep    s0p              cap_cmim w=6.04u l=6.04u  ; 55 fF
xc2n    en    s2n              cap_cmim w=12.01u l=12.01u
xc1n    en    s1n              cap_cmim w=8.54u l=8.54u
xc0n    en    s0n              cap_cmim w=6.04u l=6.04u

xm2p    s2p   code2 vss   vss  sg13_lv_nmos w=64u l=0.13u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u   ; 10 ohm
xm1p    s1p   code1 vss   vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u   ; 41 ohm
xm0p    s0p   code0 vss   vss  sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u    ; 82 ohm
xm2n    s2n   code2 vss   vss  sg13_lv_nmos w=64u l=0.13u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u
xm1n    s1n   code1 vss   vss  sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xm0n    s0n   code0 vss   vss  sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends ctle_hf
