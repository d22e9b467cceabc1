* ==============================================================================
* ctle_lf.sp    low-frequency shelf with two phase-group outputs
* ==============================================================================
* Two pairs share the input, one per phase group, each with its own loads so
* that no follower sits in the linear path. The loads are rsil like the
* degeneration, so that the gain tracks the resistor corners. At slow the
* loads rise to about 62 ohm, and with three preamps and the wire (about
* 58 fF) the output pole lies near 44 GHz.
*
* The code sets the shelf depth. Each code bit switches one R + C branch from
* each emitter to vss at the capacitor's bottom plate, so the DC gain is the
* same at every code and code 0 connects no branch. Branch 1 has twice the
* conductance and capacitance of branch 0, so every code keeps about the same
* time constant and the shelf's corner stays near 0.1 GHz. The slow eye widens
* as the corner falls (0.286, 0.296 and 0.303 UI in the small-signal estimate
* with 10, 19 and 38 pF a side at a 2 dB depth), and 15 pF a side hold its
* cost. The full depth is 1.7 dB at slow, because a 2.0 dB shelf gave the same
* eye on the transistors with the model 19.7 % above it, against 16.1 %. Each
* bottom plate has a rhigh path to vss, and the logic holds both bits high in
* reset, so that no off switch is left holding its emitter's voltage after
* power-up.

.subckt ctle_lf inp inn out0p out0n out1p out1n code1 code0 vbt vcc vss

* ==============================================================================
* Phase-0 output pair
* ==============================================================================
xrl0n   vcc   out0n vss        rsil w=4.65u l=28.5u      ; 44 ohm, common mode vcc - 0.2 V at 4.55 mA
xrl0p   vcc   out0p vss        rsil w=4.65u l=28.5u
xq0p    out0n inp   e0p   vss  npn13G2 Nx=2              ; 2.3 mA a unit at rest, near peak fT at slow
xq0n    out0p inn   e0n   vss  npn13G2 Nx=2
xr0d    e0p   e0n   vss        rsil w=6.2u l=38.3u       ; 44.6 ohm, sets the DC gain

* shelf branches
xr00p   e0p   a00p  vss        rsil w=2u l=29u           ; 105 ohm, with the switch a third of the full depth
xr00n   e0n   a00n  vss        rsil w=2u l=29u
xc00p   a00p  b00p             cap_cmim w=59u l=59u      ; 5.3 pF
xc00n   a00n  b00n             cap_cmim w=59u l=59u
xm00p   b00p  code0 vss   vss  sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u   ; 56 ohm, its drain junction is what code 0 sees
xm00n   b00n  code0 vss   vss  sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xr00bp  b00p  vss   vss        rhigh w=0.5u l=6u         ; 20 kohm plate to vss
xr00bn  b00n  vss   vss        rhigh w=0.5u l=6u

xr01p   e0p   a01p  vss        rsil w=4u l=28u           ; 51 ohm, twice branch 0's conductance
xr01n   e0n   a01n  vss        rsil w=4u l=28u
xc01pa  a01p  b01p             cap_cmim w=58u l=58u      ; 10.1 pF in two plates
xc01pb  a01p  b01p             cap_cmim w=58u l=58u
xc01na  a01n  b01n             cap_cmim w=58u l=58u
xc01nb  a01n  b01n             cap_cmim w=58u l=58u
xm01p   b01p  code1 vss   vss  sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u   ; 28 ohm
xm01n   b01n  code1 vss   vss  sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
xr01bp  b01p  vss   vss        rhigh w=0.5u l=6u
xr01bn  b01n  vss   vss        rhigh w=0.5u l=6u

* split tails
xqt0p   e0p   vbt   et0p  vss  npn13G2 Nx=6              ; 4.55 mA
xrt0p   et0p  vss   vss        rsil w=10.7u l=30.8u
xqt0n   e0n   vbt   et0n  vss  npn13G2 Nx=6
xrt0n   et0n  vss   vss        rsil w=10.7u l=30.8u

* ==============================================================================
* Phase-1 output pair
* ==============================================================================
xrl1n   vcc   out1n vss        rsil w=4.65u l=28.5u
xrl1p   vcc   out1p vss        rsil w=4.65u l=28.5u
xq1p    out1n inp   e1p   vss  npn13G2 Nx=2
xq1n    out1p inn   e1n   vss  npn13G2 Nx=2
xr1d    e1p   e1n   vss        rsil w=6.2u l=38.3u

* shelf branches
xr10p   e1p   a10p  vss        rsil w=2u l=29u
xr10n   e1n   a10n  vss        rsil w=2u l=29u
xc10p   a10p  b10p             cap_cmim w=59u l=59u
xc10n   a10n  b10n             cap_cmim w=59u l=59u
xm10p   b10p  code0 vss   vss  sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xm10n   b10n  code0 vss   vss  sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
xr10bp  b10p  vss   vss        rhigh w=0.5u l=6u
xr10bn  b10n  vss   vss        rhigh w=0.5u l=6u

xr11p   e1p   a11p  vss        rsil w=4u l=28u
xr11n   e1n   a11n  vss        rsil w=4u l=28u
xc11pa  a11p  b11p             cap_cmim w=58u l=58u
xc11pb  a11p  b11p             cap_cmim w=58u l=58u
xc11na  a11n  b11n             cap_cmim w=58u l=58u
xc11nb  a11n  b11n             cap_cmim w=58u l=58u
xm11p   b11p  code1 vss   vss  sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
xm11n   b11n  code1 vss   vss  sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u
xr11bp  b11p  vss   vss        rhigh w=0.5u l=6u
xr11bn  b11n  vss   vss        rhigh w=0.5u l=6u

* split tails
xqt1p   e1p   vbt   et1p  vss  npn13G2 Nx=6
xrt1p   et1p  vss   vss        rsil w=10.7u l=30.8u
xqt1n   e1n   vbt   et1n  vss  npn13G2 Nx=6
xrt1n   et1n  vss   vss        rsil w=10.7u l=30.8u

.ends ctle_lf
