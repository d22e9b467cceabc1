* ==============================================================================
* ctle_lf.sp    low-frequency shelf with two phase-group outputs
* ==============================================================================
* Two pairs share the input, one per phase group, each with its own loads so
* that no follower sits in the linear path. The loads are rsil like the
* shelf network, so that the gain tracks the resistor corners. The stage runs
* at 4.55 mA a side, 2.3 times the current of a 102 ohm design, with loads
* and shelf scaled down and capacitors up by the same factor, so the shelf
* stays where it was. At slow the loads rise to about 62 ohm, and with three
* preamps and the wire (about 58 fF) the output pole lies near 44 GHz. The
* series emitter resistors are half their scaled value, which wins back the
* DC gain that the emitter resistance of the two-unit pairs costs.

.subckt ctle_lf inp inn out0p out0n out1p out1n code1 code0 vbt vcc vdd vss

* ==============================================================================
* Phase-0 output pair
* ==============================================================================
xrl0n   vcc   out0n vss        rsil w=4.65u l=28.5u      ; 44 ohm, common mode vcc - 0.2 V at 4.55 mA
xrl0p   vcc   out0p vss        rsil w=4.65u l=28.5u
xq0p    out0n inp   e0p   vss  npn13G2 Nx=2              ; 2.3 mA a unit at rest, near peak fT at slow
xq0n    out0p inn   e0n   vss  npn13G2 Nx=2

* shelf network
xr0ap   e0p   m0p   vss        rsil w=12.4u l=8.5u       ; 5.3 ohm
xr0b    m0p   m0n   vss        rsil w=6.2u l=29.8u       ; 34 ohm, bypassed above fLF
xr0an   m0n   e0n   vss        rsil w=12.4u l=8.5u
xr0cp   m0p   n0p   vss        rsil w=6.2u l=32.9u       ; 38 ohm, limits the shelf depth
xr0cn   m0n   n0n   vss        rsil w=6.2u l=32.9u
xc0f    n0p   n0n              cap_cmim w=46.8u l=46.8u  ; 3.3 pF, 6.6 pF a side, zero at 0.44 GHz with the bank off

* fLF bank, 2.2 pF and 4.4 pF a side
xc00p   n0p   s00p             cap_cmim w=38.1u l=38.1u
xc00n   n0n   s00n             cap_cmim w=38.1u l=38.1u
xc01p   n0p   s01p             cap_cmim w=54.0u l=54.0u
xc01n   n0n   s01n             cap_cmim w=54.0u l=54.0u
xm00p   s00p  code0 vss   vss  sg13_lv_nmos w=50u l=0.13u ng=4 ad=8.5p as=12.75p pd=51.36u ps=77.04u   ; 13 ohm
xm00n   s00n  code0 vss   vss  sg13_lv_nmos w=50u l=0.13u ng=4 ad=8.5p as=12.75p pd=51.36u ps=77.04u
xm01p   s01p  code1 vss   vss  sg13_lv_nmos w=100u l=0.13u ng=8 ad=17p as=21.25p pd=102.72u ps=128.4u  ; 6.5 ohm
xm01n   s01n  code1 vss   vss  sg13_lv_nmos w=100u l=0.13u ng=8 ad=17p as=21.25p pd=102.72u ps=128.4u

* split tails
xqt0p   e0p   vbt   et0p  vss  npn13G2 Nx=6              ; 4.55 mA
xrt0p   et0p  vss   vss        rsil w=10.7u l=30.8u
xqt0n   e0n   vbt   et0n  vss  npn13G2 Nx=6
xrt0n   et0n  vss   vss        rsil w=10.7u l=30.8u

* ==============================================================================
* Phase-1 output pair
* ==============================================================================
xrl1n   vcc   out1n vss        rsil w=4.65u l=28.5u      ; 44 ohm, common mode vcc - 0.2 V at 4.55 mA
xrl1p   vcc   out1p vss        rsil w=4.65u l=28.5u
xq1p    out1n inp   e1p   vss  npn13G2 Nx=2              ; 2.3 mA a unit at rest, near peak fT at slow
xq1n    out1p inn   e1n   vss  npn13G2 Nx=2

* shelf network
xr1ap   e1p   m1p   vss        rsil w=12.4u l=8.5u       ; 5.3 ohm
xr1b    m1p   m1n   vss        rsil w=6.2u l=29.8u       ; 34 ohm, bypassed above fLF
xr1an   m1n   e1n   vss        rsil w=12.4u l=8.5u
xr1cp   m1p   n1p   vss        rsil w=6.2u l=32.9u       ; 38 ohm, limits the shelf depth
xr1cn   m1n   n1n   vss        rsil w=6.2u l=32.9u
xc1f    n1p   n1n              cap_cmim w=46.8u l=46.8u  ; 3.3 pF, 6.6 pF a side, zero at 0.44 GHz with the bank off

* fLF bank, 2.2 pF and 4.4 pF a side
xc10p   n1p   s10p             cap_cmim w=38.1u l=38.1u
xc10n   n1n   s10n             cap_cmim w=38.1u l=38.1u
xc11p   n1p   s11p             cap_cmim w=54.0u l=54.0u
xc11n   n1n   s11n             cap_cmim w=54.0u l=54.0u
xm10p   s10p  code0 vss   vss  sg13_lv_nmos w=50u l=0.13u ng=4 ad=8.5p as=12.75p pd=51.36u ps=77.04u   ; 13 ohm
xm10n   s10n  code0 vss   vss  sg13_lv_nmos w=50u l=0.13u ng=4 ad=8.5p as=12.75p pd=51.36u ps=77.04u
xm11p   s11p  code1 vss   vss  sg13_lv_nmos w=100u l=0.13u ng=8 ad=17p as=21.25p pd=102.72u ps=128.4u  ; 6.5 ohm
xm11n   s11n  code1 vss   vss  sg13_lv_nmos w=100u l=0.13u ng=8 ad=17p as=21.25p pd=102.72u ps=128.4u

* split tails
xqt1p   e1p   vbt   et1p  vss  npn13G2 Nx=6              ; 4.55 mA
xrt1p   et1p  vss   vss        rsil w=10.7u l=30.8u
xqt1n   e1n   vbt   et1n  vss  npn13G2 Nx=6
xrt1n   et1n  vss   vss        rsil w=10.7u l=30.8u

.ends ctle_lf
