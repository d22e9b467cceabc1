* ==============================================================================
* div2.sp    master-slave CML divide-by-two with quadrature outputs
* ==============================================================================
* I is the master output and changes on the rising clock edge, Q is the slave
* output and changes on the falling edge, so Q lags I by a quarter period.
* There is no reset. The start state sets the demux rotation.
* The parameter units sizes the four output followers (1 unit each by default).
* A half-current buffer sits between each latch and its followers. The
* parameter trim is the side of a square cap_cmim on each buffer output, which
* sets the phase of I and Q. The 4 GHz divider uses it to put its edges near
* the middle of the 125 ps demux bits, where its plain delay (about 26 ps at
* tt) leaves phase 1 with 26 ps of setup at fast.

.subckt div2_latch dp dn ckp ckn qp qn vbt vcc vss
xqdp    qn    dp    ea    vss  npn13G2 Nx=1              ; 1 unit, data pair
xqdn    qp    dn    ea    vss  npn13G2 Nx=1              ; 1 unit
xqhp    qn    qp    eh    vss  npn13G2 Nx=1              ; 1 unit, hold pair
xqhn    qp    qn    eh    vss  npn13G2 Nx=1              ; 1 unit
xqcp    ea    ckp   et    vss  npn13G2 Nx=1              ; 1 unit, clock pair at L2
xqcn    eh    ckn   et    vss  npn13G2 Nx=1              ; 1 unit
xqt     et    vbt   er    vss  npn13G2 Nx=1              ; 1-unit tail, 0.49 mA
xrt     er    vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xrp     vcc   qp    vss        rppd w=1u l=1.72u         ; 513 ohm, 250 mV at 0.49 mA
xrn     vcc   qn    vss        rppd w=1u l=1.72u         ; 513 ohm
.ends div2_latch

.subckt div2_buffer inp inn outp outn vbt vcc vss trim=1.2u
xqp     outn  inp   et    vss  npn13G2 Nx=1              ; 1 unit, input at L1
xqn     outp  inn   et    vss  npn13G2 Nx=1              ; 1 unit
xqt     et    vbt   er    vss  npn13G2 Nx=1              ; half-unit tail, 0.25 mA
xrt     er    vss   vss        rsil w=1u l=61.6u         ; 500 ohm
xrp     vcc   outp  vss        rppd w=1u l=3.72u         ; 1026 ohm, 250 mV at 0.25 mA
xrn     vcc   outn  vss        rppd w=1u l=3.72u         ; 1026 ohm
xcp     outp  vss              cap_cmim w={trim} l={trim} ; phase trim, 2 fF at the smallest side
xcn     outn  vss              cap_cmim w={trim} l={trim}
.ends div2_buffer

.subckt div2 clkp clkn ip in qp qn vbt vcc vss units=1 trim=1.2u

* master and slave
xmaster mp mn clkp clkn ip1 in1 vbt vcc vss div2_latch
xslave  ip1 in1 clkn clkp mn mp vbt vcc vss div2_latch

* delay buffers
xbufi   ip1 in1 ib1 ibn1 vbt vcc vss div2_buffer trim={trim}
xbufq   mn  mp  qb1 qbn1 vbt vcc vss div2_buffer trim={trim} ; slave true output is mn

* output followers
xfip    vcc   ib1   ip    vss  npn13G2 Nx={units}        ; follower to L2
xfin    vcc   ibn1  in    vss  npn13G2 Nx={units}        ; follower to L2
xfqp    vcc   qb1   qp    vss  npn13G2 Nx={units}        ; follower to L2
xfqn    vcc   qbn1  qn    vss  npn13G2 Nx={units}        ; follower to L2
xtip    ip    vbt   eip   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtin    in    vbt   ein   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtqp    qp    vbt   eqp   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtqn    qn    vbt   eqn   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xrip    eip   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrin    ein   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrqp    eqp   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrqn    eqn   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units

.ends div2
