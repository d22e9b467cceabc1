* ==============================================================================
* ctle_hf.sp    split-tail degenerated pair with switched emitter capacitors
* ==============================================================================

* The loads are rsil like the degeneration, so that the DC gain holds over the
* resistor corners and temperature. vdd is in the port list only. The loads
* are 46 ohm at 5 mA a side. At slow they rise to about 65 ohm, and the
* output pole into ctle_lf lies near 27 GHz. The input pair has eight units,
* because at slow its emitter resistance, more than its capacitance at the
* pad, limits the peaking that the stage reaches below its poles.

.subckt ctle_hf inp inn outp outn code2 code1 code0 vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Input pair and loads
* ------------------------------------------------------------------------------
xrln    vcc   outn  vss        rsil w=4u l=25.4u         ; 46 ohm, 0.23 V drop at 5 mA
xrlp    vcc   outp  vss        rsil w=4u l=25.4u
xq1     outn  inp   ep    vss  npn13G2 Nx=8              ; 0.63 mA a unit
xq2     outp  inn   en    vss  npn13G2 Nx=8
xre     ep    en    vss        rsil w=1u l=35.9u         ; 256 ohm; 1 um halves its parasitic at the emitters

* ------------------------------------------------------------------------------
* Split tails
* ------------------------------------------------------------------------------
* Ten units of current on four devices: less collector capacitance at the
* emitters, which sets the peaking at code 0.
xqtp    ep    vbt   etp   vss  npn13G2 Nx=4              ; 5 mA
xrtp    etp   vss   vss        rsil w=16u l=30.8u        ; wider than ten unit resistors for the larger Vbe of the denser device
xqtn    en    vbt   etn   vss  npn13G2 Nx=4
xrtn    etn   vss   vss        rsil w=16u l=30.8u

* ------------------------------------------------------------------------------
* Emitter capacitor banks
* ------------------------------------------------------------------------------
* The range spans the zero from slow, where HF 4 equalises the channel, to
* fast, where the top code does. The smallest bank is a sixteenth of the
* largest, not a quarter, because at slow the eye at ts stays flat for about
* a quarter of a large-bank step while its width falls by a third, and the
* threshold search ranks codes by height alone. HF 5 then sits 6 % above HF
* 4, and the middle bank holds the top code at 509 fF. The large switch keeps
* Ron C at 2 ps for the codes used at slow; the two small ones, 6.2 and 1.1
* ps, keep the sizes of the first drawing, so that their drain junctions, in
* series with the bank when off, add little peaking at code 0.
* The large switch floats between bank 2's two bottom plates, so that at code
* 0 each plate carries half the junctions and gate overlap of a grounded
* switch with the same on resistance. Its plates need a path to vss of their
* own. The keepers clear them while code2 is high, which gives the switch its
* full gate drive, because the supply ramp lifts them with the emitters and
* the bleeds alone take about 6 ns to bring them back. The bleeds keep an off
* switch from holding a plate near the emitters, past the 1.32 V that an lv
* device may see.
xc2p    ep    s2p              cap_cmim w=13.87u l=13.87u ; 290 fF
xc1p    ep    s1p              cap_cmim w=11.56u l=11.56u ; 201 fF
xc0p    ep    s0p              cap_cmim w=3.46u l=3.46u  ; 18 fF
xc2n    en    s2n              cap_cmim w=13.87u l=13.87u
xc1n    en    s1n              cap_cmim w=11.56u l=11.56u
xc0n    en    s0n              cap_cmim w=3.46u l=3.46u

xm2p    s2p   code2 s2n   vss  sg13_lv_nmos w=21u l=0.13u ng=4 ad=3.57p as=5.355p pd=22.36u ps=33.54u   ; 42 um with xm2n, half a grounded 8 ohm switch, 8 ohm a side
xm2n    s2n   code2 s2p   vss  sg13_lv_nmos w=21u l=0.13u ng=4 ad=3.57p as=5.355p pd=22.36u ps=33.54u   ; drain on s2n, so both plates carry the same junctions
xrb2p   s2p   vss   vss        rhigh w=0.5u l=6u         ; 20 kohm, 17 at fast, over 100 times the 128 ohm of half the degeneration
xrb2n   s2n   vss   vss        rhigh w=0.5u l=6u
xk2p    s2p   code2 vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; keeper, 1.5 kohm clears the plates in 0.5 ns, 1 fF of junction
xk2n    s2n   code2 vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm1p    s1p   code1 vss   vss  sg13_lv_nmos w=21u l=0.13u ng=2 ad=3.57p as=7.14p pd=21.68u ps=43.36u   ; 31 ohm
xm0p    s0p   code0 vss   vss  sg13_lv_nmos w=10.5u l=0.13u ng=1 ad=3.57p as=3.57p pd=21.68u ps=21.68u   ; 62 ohm
xm1n    s1n   code1 vss   vss  sg13_lv_nmos w=21u l=0.13u ng=2 ad=3.57p as=7.14p pd=21.68u ps=43.36u
xm0n    s0n   code0 vss   vss  sg13_lv_nmos w=10.5u l=0.13u ng=1 ad=3.57p as=3.57p pd=21.68u ps=21.68u

.ends ctle_hf
