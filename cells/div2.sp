* ==============================================================================
* div2.sp    master-slave CML divide-by-two with quadrature outputs
* ==============================================================================
* I is the master output and changes on the rising clock edge, Q is the slave
* output and changes on the falling edge, so Q lags I by a quarter period.
* There is no reset. The start state sets the demux rotation.
* The parameter units sizes the four output followers (1 unit each by default).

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

.subckt div2 clkp clkn ip in qp qn vbt vcc vss units=1

* master and slave
xmaster mp mn clkp clkn ip1 in1 vbt vcc vss div2_latch
xslave  ip1 in1 clkn clkp mn mp vbt vcc vss div2_latch

* output followers
xfip    vcc   ip1   ip    vss  npn13G2 Nx={units}        ; follower to L2
xfin    vcc   in1   in    vss  npn13G2 Nx={units}        ; follower to L2
xfqp    vcc   mn    qp    vss  npn13G2 Nx={units}        ; slave true output is mn
xfqn    vcc   mp    qn    vss  npn13G2 Nx={units}        ; follower to L2
xtip    ip    vbt   eip   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtin    in    vbt   ein   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtqp    qp    vbt   eqp   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xtqn    qn    vbt   eqn   vss  npn13G2 Nx={units}        ; pull-down sized by the clock load
xrip    eip   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrin    ein   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrqp    eqp   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units
xrqn    eqn   vss   vss        rsil w={units*1u} l=30.8u ; emitter resistor of the same units

.ends div2
