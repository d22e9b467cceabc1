* ==============================================================================
* demux2.sp    1:2 CML demultiplexer from latch chains
* ==============================================================================
* The o0 chain takes its bit on the falling clock edge and the o1 chain on the
* rising edge, and both outputs change on the rising edge. o0 therefore holds
* the earlier bit of each pair.
* With scale=0.5 the latches run at half the unit current with twice the load,
* for the 2 GHz level. Their tails keep Nx=1 over a doubled emitter resistor.

.subckt demux2_latch dp dn ckp ckn qp qn vbt vcc vss scale=1
xqdp    qn    dp    ea    vss  npn13G2 Nx=1              ; 1 unit, data pair at L1
xqdn    qp    dn    ea    vss  npn13G2 Nx=1              ; 1 unit
xqhp    qn    qp    eh    vss  npn13G2 Nx=1              ; 1 unit, hold pair
xqhn    qp    qn    eh    vss  npn13G2 Nx=1              ; 1 unit
xqcp    ea    ckp   et    vss  npn13G2 Nx=1              ; 1 unit, clock pair at L2
xqcn    eh    ckn   et    vss  npn13G2 Nx=1              ; 1 unit
xqt     et    vbt   er    vss  npn13G2 Nx=1              ; tail, 0.49 mA x scale
xrt     er    vss   vss        rsil w=1u l={30.8u/scale} ; 250 ohm / scale
xrp     vcc   qp    vss        rppd w=1u l={(513/scale-70)/257*1u} ; 513 ohm / scale, 250 mV
xrn     vcc   qn    vss        rppd w=1u l={(513/scale-70)/257*1u} ; 513 ohm / scale
.ends demux2_latch

.subckt demux2 dp dn clkp clkn o0p o0n o1p o1n vbt vcc vss scale=1

* o0 chain
xa1     dp    dn    clkp  clkn  a1p   a1n   vbt  vcc  vss  demux2_latch scale={scale}
xa2     a1p   a1n   clkn  clkp  a2p   a2n   vbt  vcc  vss  demux2_latch scale={scale}
xa3     a2p   a2n   clkp  clkn  o0p   o0n   vbt  vcc  vss  demux2_latch scale={scale}

* o1 chain
xb1     dp    dn    clkn  clkp  b1p   b1n   vbt  vcc  vss  demux2_latch scale={scale}
xb2     b1p   b1n   clkp  clkn  o1p   o1n   vbt  vcc  vss  demux2_latch scale={scale}

.ends demux2
