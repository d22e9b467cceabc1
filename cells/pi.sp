* ==============================================================================
* pi.sp    8 GHz phase interpolator with its retimed code bus
* ==============================================================================
* Four pairs mix I and Q: I+, I-, Q+ and Q-. Each of 32 unit sinks feeds one
* of them, so the weights always sum to 32 units. t<j> high puts unit j on Q.
* g0 high selects I- and g1 high Q-, which makes (g1, g0) the Gray-coded
* quadrant.
* pi_core takes the retimed bits. pi puts the bus register in front of it,
* which retimes every bit on the rising edge of clk so that the bits change
* together.

* ------------------------------------------------------------------------------
* Unit cell: sink, I or Q switch and sign switches
* ------------------------------------------------------------------------------
* Each unit chooses its pair on its own small nodes. A shared bus behind one
* wide sign switch floated up while its input had no weight and then took
* about 0.5 ns to carry its first unit, because the switch's source sat near
* 0.5 V with only vdd on its gate.
.subckt pi_unit t g0 g0b g1 g1b tip tin tqp tqn nref vdd vss
xmpinv  tb    t     vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; static gate drive
xmninv  tb    t     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; static gate drive
xmsink  u     nref  vss   vss   sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; one unit, about 40 uA at tt
xmq     uq    t     u     vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; to the Q pairs, 66 mV at 40 uA
xmi     ui    tb    u     vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; to the I pairs
xmip    tip   g0b   ui    vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; saturated, its source near 0.5 V
xmin    tin   g0    ui    vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqp    tqp   g1b   uq    vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmqn    tqn   g1    uq    vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pi_unit

* ------------------------------------------------------------------------------
* Sign lines: a quadrant bit in both polarities, edges together
* ------------------------------------------------------------------------------
* The pass gate stands for the first inverter of the true line, so both
* lines switch at once and the dummies on the tails cancel their kicks.
.subckt pi_sign_lines g true bar vdd vss
xmp1    gx    g     vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn1    gx    g     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp2    true  gx    vdd   vdd   sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; 32 switch gates and a dummy
xmn2    true  gx    vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpt    g     vss   gy    vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnt    g     vdd   gy    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp3    bar   gy    vdd   vdd   sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; 32 switch gates and a dummy
xmn3    bar   gy    vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pi_sign_lines

* ------------------------------------------------------------------------------
* Bus flop
* ------------------------------------------------------------------------------
* Transmission-gate master-slave flop on the shared clk and clkb. Both
* storage nodes are dynamic for half a bus clock period, so the bus clock
* must keep running.
.subckt pi_flop d q clk clkb vdd vss
xmnm    d     clkb  m     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; master open while clk is low
xmpm    d     clk   m     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpi1   mb    m     vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni1   mb    m     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmns    mb    clk   s     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; slave open while clk is high
xmps    mb    clkb  s     vdd   sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpi2   q     s     vdd   vdd   sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; drives a unit cell
xmni2   q     s     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends pi_flop

* ------------------------------------------------------------------------------
* Input follower and attenuator of one clock
* ------------------------------------------------------------------------------
* The pairs mix linearly only within about one thermal voltage, so the 0.5 V
* clock is cut to about 0.1 Vppd and rounded towards a sine before it reaches
* them.
.subckt pi_input inp inn outp outn vbt vcc vss
xqfp    vcc   inp   fp    vss  npn13G2 Nx=1                   ; follower to L2
xqfn    vcc   inn   fn    vss  npn13G2 Nx=1                   ; follower to L2
xqsp    fp    vbt   sp    vss  npn13G2 Nx=1                   ; half unit, 0.25 mA
xrsp    sp    vss   vss        rsil w=1u l=61.6u              ; two unit resistors
xqsn    fn    vbt   sn    vss  npn13G2 Nx=1                   ; half unit, 0.25 mA
xrsn    sn    vss   vss        rsil w=1u l=61.6u              ; two unit resistors
xrap    fp    outp  vss        rppd w=1u l=2.84u              ; 800 ohm series arm
xran    fn    outn  vss        rppd w=1u l=2.84u              ; 800 ohm series arm
xrad    outp  outn  vss        rppd w=1u l=1.28u              ; 400 ohm across, one fifth of the swing
xcap    outp  vss              cap_cmim w=8u l=8u             ; 90 fF, rounds the edges with the arms
xcan    outn  vss              cap_cmim w=8u l=8u             ; 90 fF
.ends pi_input

* ------------------------------------------------------------------------------
* Interpolator
* ------------------------------------------------------------------------------
.subckt pi_core ip in qp qn outp outn
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ g1 g0 vbt vcc vdd vss

* inputs
xini    ip    in    aip   ain   vbt   vcc   vss  pi_input
xinq    qp    qn    aqp   aqn   vbt   vcc   vss  pi_input

* mixing pairs, output at L1
xrmp    vcc   mxp   vss        rsil w=1u l=24.6u              ; 200 ohm, about 0.26 V at 32 units and the idle current
xrmn    vcc   mxn   vss        rsil w=1u l=24.6u              ; 200 ohm
xqip1   mxn   aip   tip   vss  npn13G2 Nx=2                   ; up to 32 units and the idle current
xqip2   mxp   ain   tip   vss  npn13G2 Nx=2
xqin1   mxp   aip   tin   vss  npn13G2 Nx=2                   ; I- pair, outputs crossed
xqin2   mxn   ain   tin   vss  npn13G2 Nx=2
xqqp1   mxn   aqp   tqp   vss  npn13G2 Nx=2                   ; Q+ pair
xqqp2   mxp   aqn   tqp   vss  npn13G2 Nx=2
xqqn1   mxp   aqp   tqn   vss  npn13G2 Nx=2                   ; Q- pair, outputs crossed
xqqn2   mxn   aqn   tqn   vss  npn13G2 Nx=2
xcmp    mxp   vss              cap_cmim w=5u l=5u             ; 40 fF, with the collectors a 20 ps output pole
xcmn    mxn   vss              cap_cmim w=5u l=5u

* sign lines and units
xsl0    g0    g0s   g0b   vdd   vss  pi_sign_lines
xsl1    g1    g1s   g1b   vdd   vss  pi_sign_lines
xu31    t31   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu30    t30   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu29    t29   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu28    t28   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu27    t27   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu26    t26   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu25    t25   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu24    t24   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu23    t23   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu22    t22   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu21    t21   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu20    t20   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu19    t19   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu18    t18   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu17    t17   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu16    t16   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu15    t15   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu14    t14   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu13    t13   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu12    t12   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu11    t11   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu10    t10   g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu9     t9    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu8     t8    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu7     t7    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu6     t6    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu5     t5    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu4     t4    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu3     t3    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu2     t2    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu1     t1    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit
xu0     t0    g0s   g0b   g1s   g1b   tip   tin   tqp   tqn   nref  vdd   vss  pi_unit

* idle bias
* One unit on every tail keeps an idle pair biased, so a pair turned on by
* its first unit settles at once. The + and - pairs of an input carry it
* alike, so it cancels at the output.
xmbip   tip   nref  vss   vss   sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; two units
xmbin   tin   nref  vss   vss   sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; two units
xmbqp   tqp   nref  vss   vss   sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; two units
xmbqn   tqn   nref  vss   vss   sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; two units

* sign dummies
* The 32 sign switches of a tail kick it by about 0.5 V through their gates
* when the quadrant changes, and the idle pair then took about 0.7 ns to come
* back. A device on the opposite sign line cancels the kick. Its width is
* three quarters of the switches', because their far ends float; half and
* full width left the next code 2.2 steps early and 2.4 steps late at tt.
xmdip   tip   g0s   tip   vss   sg13_lv_nmos w=48u l=0.13u ng=12 ad=8.16p as=8.16p pd=52u ps=52u    ; against the I+ switches on g0b
xmdin   tin   g0b   tin   vss   sg13_lv_nmos w=48u l=0.13u ng=12 ad=8.16p as=8.16p pd=52u ps=52u    ; against the I- switches on g0s
xmdqp   tqp   g1s   tqp   vss   sg13_lv_nmos w=48u l=0.13u ng=12 ad=8.16p as=8.16p pd=52u ps=52u    ; against the Q+ switches on g1b
xmdqn   tqn   g1b   tqn   vss   sg13_lv_nmos w=48u l=0.13u ng=12 ad=8.16p as=8.16p pd=52u ps=52u    ; against the Q- switches on g1s

* unit reference
xqref   dref  vbt   eref  vss  npn13G2 Nx=1                   ; about 0.28 mA
xreref  eref  vss   vss        rsil w=1u l=61.6u              ; two unit resistors
xmpref  dref  dref  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=1 m=16 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; wide, so dref stays within 0.45 V under vbt
xmpmir  nref  dref  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=1 m=16 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; 1:1 into the NMOS diode
xmnref  nref  nref  vss   vss  sg13_lv_nmos w=4u l=0.5u ng=1 m=7 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; seven units

* output buffer, L1 into clk_tree
xqbp    outn  mxp   eb    vss  npn13G2 Nx=2                   ; limits the mixed sine
xqbn    outp  mxn   eb    vss  npn13G2 Nx=2
xqbt    eb    vbt   tb    vss  npn13G2 Nx=2                   ; 2-unit tail, 0.98 mA
xrbt    tb    vss   vss        rsil w=2u l=30.8u              ; 2-unit emitter resistor
xrbp    vcc   outp  vss        rppd w=2u l=1.72u              ; 256 ohm, 250 mV at 0.98 mA
xrbn    vcc   outn  vss        rppd w=2u l=1.72u              ; 256 ohm

.ends pi_core

* ------------------------------------------------------------------------------
* Interpolator with its bus register
* ------------------------------------------------------------------------------
.subckt pi ip in qp qn outp outn
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ g1 g0 clk vbt vcc vdd vss

* clock phases
xmpck   clkb  clk   vdd   vdd   sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; drives 34 flops
xmnck   clkb  clk   vss   vss   sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* register
xf31    t31   rt31  clk   clkb  vdd   vss  pi_flop
xf30    t30   rt30  clk   clkb  vdd   vss  pi_flop
xf29    t29   rt29  clk   clkb  vdd   vss  pi_flop
xf28    t28   rt28  clk   clkb  vdd   vss  pi_flop
xf27    t27   rt27  clk   clkb  vdd   vss  pi_flop
xf26    t26   rt26  clk   clkb  vdd   vss  pi_flop
xf25    t25   rt25  clk   clkb  vdd   vss  pi_flop
xf24    t24   rt24  clk   clkb  vdd   vss  pi_flop
xf23    t23   rt23  clk   clkb  vdd   vss  pi_flop
xf22    t22   rt22  clk   clkb  vdd   vss  pi_flop
xf21    t21   rt21  clk   clkb  vdd   vss  pi_flop
xf20    t20   rt20  clk   clkb  vdd   vss  pi_flop
xf19    t19   rt19  clk   clkb  vdd   vss  pi_flop
xf18    t18   rt18  clk   clkb  vdd   vss  pi_flop
xf17    t17   rt17  clk   clkb  vdd   vss  pi_flop
xf16    t16   rt16  clk   clkb  vdd   vss  pi_flop
xf15    t15   rt15  clk   clkb  vdd   vss  pi_flop
xf14    t14   rt14  clk   clkb  vdd   vss  pi_flop
xf13    t13   rt13  clk   clkb  vdd   vss  pi_flop
xf12    t12   rt12  clk   clkb  vdd   vss  pi_flop
xf11    t11   rt11  clk   clkb  vdd   vss  pi_flop
xf10    t10   rt10  clk   clkb  vdd   vss  pi_flop
xf9     t9    rt9   clk   clkb  vdd   vss  pi_flop
xf8     t8    rt8   clk   clkb  vdd   vss  pi_flop
xf7     t7    rt7   clk   clkb  vdd   vss  pi_flop
xf6     t6    rt6   clk   clkb  vdd   vss  pi_flop
xf5     t5    rt5   clk   clkb  vdd   vss  pi_flop
xf4     t4    rt4   clk   clkb  vdd   vss  pi_flop
xf3     t3    rt3   clk   clkb  vdd   vss  pi_flop
xf2     t2    rt2   clk   clkb  vdd   vss  pi_flop
xf1     t1    rt1   clk   clkb  vdd   vss  pi_flop
xf0     t0    rt0   clk   clkb  vdd   vss  pi_flop
xfg1    g1    rg1   clk   clkb  vdd   vss  pi_flop
xfg0    g0    rg0   clk   clkb  vdd   vss  pi_flop

* core
xcore   ip in qp qn outp outn
+ rt31 rt30 rt29 rt28 rt27 rt26 rt25 rt24 rt23 rt22 rt21 rt20 rt19 rt18 rt17 rt16
+ rt15 rt14 rt13 rt12 rt11 rt10 rt9 rt8 rt7 rt6 rt5 rt4 rt3 rt2 rt1 rt0
+ rg1 rg0 vbt vcc vdd vss pi_core

.ends pi
