cmos_cml2cmos    1 GHz CML clock through cml2cmos into the clk1g load
* ==============================================================================
* cmos_cml2cmos.sp    cml2cmos common mode, duty cycle and lv MOS stress
* ==============================================================================

.include cells/cml2cmos.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vcc     vcc    0  {vcc}
vdd     vdd    0  {vdd}
vddload vddl   0  {vdd}

* The sinks take their current from the replica, so vbt only has to be present.
vbt     vbt    0  0.95

* ------------------------------------------------------------------------------
* Clock at L1 behind 250 ohm, 20 ps edges, 300 um of wire
* ------------------------------------------------------------------------------
vhigh   high   0  {vcc}
vclkp   srcckp high  pulse(-0.25 0 0.19n 20p 20p 480p 1n)
vclkn   srcckn high  pulse(0 -0.25 0.19n 20p 20p 480p 1n)
rclkp   srcckp ckinp 250
rclkn   srcckn ckinn 250
xwclkp  ckinp  0  cparasitic c=60f
xwclkn  ckinn  0  cparasitic c=60f

xdut    ckinp  ckinn  clk1g  vbt  vcc vdd 0  cml2cmos

* ------------------------------------------------------------------------------
* clk1g load: sixteen des8 blocks, cmos_div and 500 um of spine
* ------------------------------------------------------------------------------
* 49 clock pins, each modelled as the first two inverters of a kit flop.
.subckt pinload clock vdd vss count=1
xn1 inner clock vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp1 inner clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
xn2 outer inner vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp2 outer inner vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
.ends pinload

xload   clk1g  vddl 0  pinload count=49
xwclk1g clk1g  0  cparasitic c=100f

.control
tran 5p 12n
let half = v(vdd)[0]/2

* ------------------------------------------------------------------------------
* Common mode, duty cycle, delay
* ------------------------------------------------------------------------------
meas tran cmp avg v(xdut.sp) from=8n to=12n
meas tran cmn avg v(xdut.sn) from=8n to=12n
let cmos_in_cm_v = (cmp + cmn)/2

meas tran rise1 when v(clk1g)=half rise=1 td=8n
meas tran rise2 when v(clk1g)=half rise=2 td=8n
meas tran fall1 when v(clk1g)=half fall=1 td=8n
meas tran fall2 when v(clk1g)=half fall=2 td=8n
if fall1 gt rise1
  let duty = (fall1 - rise1)/(rise2 - rise1)
else
  let duty = (fall2 - rise1)/(rise2 - rise1)
end
meas tran cross when v(ckinp)=v(ckinn) rise=1 td=8n
let delay_ps = (rise1 - cross)*1e12

* ------------------------------------------------------------------------------
* Widest span across the nodes that lv MOS terminals touch
* ------------------------------------------------------------------------------
let top = 0
let bottom = 10
foreach node xdut.sp xdut.sn xdut.ref xdut.nmir xdut.pmir xdut.amp xdut.i1 xdut.i2 clk1g vdd
  meas tran nodemax max v($node) from=0.5n to=12n
  meas tran nodemin min v($node) from=0.5n to=12n
  if nodemax gt top
    let top = nodemax
  end
  if nodemin lt bottom
    let bottom = nodemin
  end
end
if bottom gt 0
  let bottom = 0
end
let lv_mos_max_v = top - bottom

meas tran ivcc avg i(vcc) from=8n to=12n
meas tran ivdd avg i(vdd) from=8n to=12n
let vcc_ma = -ivcc*1e3
let vdd_ma = -ivdd*1e3

echo
echo "cmos_in_cm_v = $&cmos_in_cm_v"
echo "duty = $&duty"
echo "delay_ps = $&delay_ps"
echo "lv_mos_max_v = $&lv_mos_max_v"
echo "vcc_ma = $&vcc_ma"
echo "vdd_ma = $&vdd_ma"
.endc

.end
