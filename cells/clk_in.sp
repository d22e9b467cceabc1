* ==============================================================================
* clk_in.sp    clock pad termination, AC coupling and limiter
* ==============================================================================
* The buffer inputs are biased through 10 kohm from the stage-1 output common
* mode, so they sit at the L1 common mode and follow the load drop.

.subckt clk_in ckp ckn outp outn vbt vcc vss

* termination
xrtp    ckp   tap   vss        rppd w=8u l=1.28u         ; 50 ohm leg, 100 ohm across
xrtn    ckn   tap   vss        rppd w=8u l=1.28u         ; 50 ohm leg
xctap   tap   vss              cap_cmim w=20u l=20u      ; 0.6 pF, common-mode ground for the source

* AC coupling and self-bias
xcacp   ckp   ap               cap_cmim w=30u l=30u      ; 1.4 pF, 11 MHz corner with 10 kohm
xcacn   ckn   an               cap_cmim w=30u l=30u      ; 1.4 pF
xrbp    ap    cm    vss        rppd w=1u l=38.6u         ; 10 kohm bias feed
xrbn    an    cm    vss        rppd w=1u l=38.6u         ; 10 kohm bias feed
xrsp    s1p   cm    vss        rppd w=1u l=38.6u         ; 10 kohm, senses the output common mode
xrsn    s1n   cm    vss        rppd w=1u l=38.6u         ; 10 kohm, 2.5 % of the load

* limiting stage 1
xq1p    s1n   ap    e1    vss  npn13G2 Nx=2              ; 2 units, full switching at 0.4 Vppd
xq1n    s1p   an    e1    vss  npn13G2 Nx=2              ; 2 units
xq1t    e1    vbt   t1    vss  npn13G2 Nx=2              ; 2-unit tail, 0.98 mA
xr1t    t1    vss   vss        rsil w=2u l=30.8u         ; 2-unit emitter resistor
xr1p    vcc   s1p   vss        rppd w=2u l=1.72u         ; 256 ohm, 250 mV at 0.98 mA
xr1n    vcc   s1n   vss        rppd w=2u l=1.72u         ; 256 ohm

* limiting stage 2
xq2p    outn  s1p   e2    vss  npn13G2 Nx=2              ; 2 units, drives the clk_tree pair and wire
xq2n    outp  s1n   e2    vss  npn13G2 Nx=2              ; 2 units
xq2t    e2    vbt   t2    vss  npn13G2 Nx=2              ; 2-unit tail, 0.98 mA
xr2t    t2    vss   vss        rsil w=2u l=30.8u         ; 2-unit emitter resistor
xr2p    vcc   outp  vss        rppd w=2u l=1.72u         ; 256 ohm, output at L1
xr2n    vcc   outn  vss        rppd w=2u l=1.72u         ; 256 ohm

.ends clk_in
