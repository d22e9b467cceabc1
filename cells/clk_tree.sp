* ==============================================================================
* clk_tree.sp    8 GHz buffer and followers for slicer and divider clocks
* ==============================================================================
* Every output has the same follower and roughly the same load, which keeps the
* nine clocks in phase. Phase-1 slicers take their clock with p and n swapped
* in the lane wiring.

.subckt clk_tree inp inn c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n dp dn vbt vcc vss

* buffer
xqbp    bn    inp   eb    vss  npn13G2 Nx=4              ; 4 units, drives 9 follower bases a side
xqbn    bp    inn   eb    vss  npn13G2 Nx=4              ; 4 units
xqbt    eb    vbt   tb    vss  npn13G2 Nx=4              ; 4-unit tail, 1.95 mA
xrbt    tb    vss   vss        rsil w=4u l=30.8u         ; 4-unit emitter resistor
xrbp    vcc   bp    vss        rppd w=4u l=1.72u         ; 128 ohm, 250 mV at 1.95 mA
xrbn    vcc   bn    vss        rppd w=4u l=1.72u         ; 128 ohm

* slicer 0 clock
xfc0p   vcc   bp    c0p   vss  npn13G2 Nx=1              ; follower to L2
xtc0p   c0p   vbt   ec0p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc0p   ec0p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc0n   vcc   bn    c0n   vss  npn13G2 Nx=1              ; follower to L2
xtc0n   c0n   vbt   ec0n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc0n   ec0n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 1 clock
xfc1p   vcc   bp    c1p   vss  npn13G2 Nx=1              ; follower to L2
xtc1p   c1p   vbt   ec1p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc1p   ec1p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc1n   vcc   bn    c1n   vss  npn13G2 Nx=1              ; follower to L2
xtc1n   c1n   vbt   ec1n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc1n   ec1n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 2 clock
xfc2p   vcc   bp    c2p   vss  npn13G2 Nx=1              ; follower to L2
xtc2p   c2p   vbt   ec2p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc2p   ec2p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc2n   vcc   bn    c2n   vss  npn13G2 Nx=1              ; follower to L2
xtc2n   c2n   vbt   ec2n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc2n   ec2n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 3 clock
xfc3p   vcc   bp    c3p   vss  npn13G2 Nx=1              ; follower to L2
xtc3p   c3p   vbt   ec3p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc3p   ec3p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc3n   vcc   bn    c3n   vss  npn13G2 Nx=1              ; follower to L2
xtc3n   c3n   vbt   ec3n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc3n   ec3n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 4 clock
xfc4p   vcc   bp    c4p   vss  npn13G2 Nx=1              ; follower to L2
xtc4p   c4p   vbt   ec4p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc4p   ec4p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc4n   vcc   bn    c4n   vss  npn13G2 Nx=1              ; follower to L2
xtc4n   c4n   vbt   ec4n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc4n   ec4n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 5 clock
xfc5p   vcc   bp    c5p   vss  npn13G2 Nx=1              ; follower to L2
xtc5p   c5p   vbt   ec5p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc5p   ec5p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc5n   vcc   bn    c5n   vss  npn13G2 Nx=1              ; follower to L2
xtc5n   c5n   vbt   ec5n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc5n   ec5n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 6 clock, error slicer of phase 0
xfc6p   vcc   bp    c6p   vss  npn13G2 Nx=1              ; follower to L2
xtc6p   c6p   vbt   ec6p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc6p   ec6p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc6n   vcc   bn    c6n   vss  npn13G2 Nx=1              ; follower to L2
xtc6n   c6n   vbt   ec6n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc6n   ec6n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* slicer 7 clock, error slicer of phase 1
xfc7p   vcc   bp    c7p   vss  npn13G2 Nx=1              ; follower to L2
xtc7p   c7p   vbt   ec7p  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc7p   ec7p  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfc7n   vcc   bn    c7n   vss  npn13G2 Nx=1              ; follower to L2
xtc7n   c7n   vbt   ec7n  vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrc7n   ec7n  vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

* divider clock
xfdp    vcc   bp    dp    vss  npn13G2 Nx=1              ; follower to L2
xtdp    dp    vbt   edp   vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrdp    edp   vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xfdn    vcc   bn    dn    vss  npn13G2 Nx=1              ; follower to L2
xtdn    dn    vbt   edn   vss  npn13G2 Nx=1              ; 1 unit pulls 60 fF down 250 mV in 30 ps
xrdn    edn   vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor

.ends clk_tree
