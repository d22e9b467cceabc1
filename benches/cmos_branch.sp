cmos_branch    2 Gb/s CML stream through cml2cmos and des8 at tt
* ==============================================================================
* cmos_branch.sp    CML data and clock through one CMOS branch
* ==============================================================================

.include cells/bias.sp
.include cells/cml2cmos.sp
.include cells/des8.sp
.include cells/cmos_div.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies, one source per cell for the current figures
* ------------------------------------------------------------------------------
vccdata vccd   0  {vcc}
vccclk  vccc   0  {vcc}
vccbias vccb   0  {vcc}
vdddata vddd   0  {vdd}
vddclk  vddc   0  {vdd}
vdddes  vdds   0  {vdd}
vdddiv  vddv   0  {vdd}
vddload vddl   0  {vdd}

iref    vccb   iref  500u
xbias   iref   vbt   vccb  0  bias

* ------------------------------------------------------------------------------
* Demux-like sources: L1 levels behind 250 ohm, 20 ps edges, 300 um of wire
* ------------------------------------------------------------------------------
* PRBS7 from the all-ones seed, bit n centred at 0.51 + 0.5n ns. The data edges
* come 60 ps after each clock edge (rising at 0.2 + k ns).
vhigh   high   0  {vcc}
vdatap  srcdp  high  pwl(
+ 0.00n 0 3.75n 0 3.77n -0.25 6.75n -0.25 6.77n 0 7.25n 0 7.27n -0.25
+ 9.75n -0.25 9.77n 0 10.75n 0 10.77n -0.25 12.75n -0.25 12.77n 0 13.25n 0
+ 13.27n -0.25 13.75n -0.25 13.77n 0 14.25n 0 14.27n -0.25 15.75n -0.25
+ 15.77n 0 17.75n 0 17.77n -0.25 18.75n -0.25 18.77n 0 19.25n 0 19.27n -0.25
+ 20.75n -0.25 20.77n 0 21.25n 0 21.27n -0.25 21.75n -0.25 21.77n 0 22.75n 0
+ 22.77n -0.25 23.75n -0.25 23.77n 0 25.25n 0 25.27n -0.25 25.75n -0.25
+ 25.77n 0 26.25n 0 26.27n -0.25 26.75n -0.25 26.77n 0 27.25n 0 27.27n -0.25
+ 28.25n -0.25 28.27n 0 30.75n 0 30.77n -0.25 31.25n -0.25 31.27n 0 31.75n 0
+ 31.77n -0.25 33.75n -0.25 33.77n 0 )
vdatan  srcdn  high  pwl(
+ 0.00n -0.25 3.75n -0.25 3.77n 0 6.75n 0 6.77n -0.25 7.25n -0.25 7.27n 0
+ 9.75n 0 9.77n -0.25 10.75n -0.25 10.77n 0 12.75n 0 12.77n -0.25 13.25n -0.25
+ 13.27n 0 13.75n 0 13.77n -0.25 14.25n -0.25 14.27n 0 15.75n 0 15.77n -0.25
+ 17.75n -0.25 17.77n 0 18.75n 0 18.77n -0.25 19.25n -0.25 19.27n 0 20.75n 0
+ 20.77n -0.25 21.25n -0.25 21.27n 0 21.75n 0 21.77n -0.25 22.75n -0.25
+ 22.77n 0 23.75n 0 23.77n -0.25 25.25n -0.25 25.27n 0 25.75n 0 25.77n -0.25
+ 26.25n -0.25 26.27n 0 26.75n 0 26.77n -0.25 27.25n -0.25 27.27n 0 28.25n 0
+ 28.27n -0.25 30.75n -0.25 30.77n 0 31.25n 0 31.27n -0.25 31.75n -0.25
+ 31.77n 0 33.75n 0 33.77n -0.25 )
rdatap  srcdp  dinp  250
rdatan  srcdn  dinn  250
xwdatap dinp   0  cparasitic c=60f
xwdatan dinn   0  cparasitic c=60f

vclkp   srcckp high  pulse(-0.25 0 0.19n 20p 20p 480p 1n)
vclkn   srcckn high  pulse(0 -0.25 0.19n 20p 20p 480p 1n)
rclkp   srcckp ckinp 250
rclkn   srcckn ckinn 250
xwclkp  ckinp  0  cparasitic c=60f
xwclkn  ckinn  0  cparasitic c=60f

* ------------------------------------------------------------------------------
* Branch under test
* ------------------------------------------------------------------------------
xcdata  dinp   dinn   d      vbt  vccd vddd 0  cml2cmos
xcclk   ckinp  ckinn  clk1g  vbt  vccc vddc 0  cml2cmos
xdiv    clk1g  clk500 clk250 vddv 0  cmos_div
xdes    d clk1g clk500 clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdds 0  des8

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The other fifteen branches load each clock with their flop and inverter clock
* pins, modelled as the first two inverters of a kit flop clock input: 45 pins
* on clk1g, 75 on clk500 and 135 on clk250.
.subckt pinload clock vdd vss count=1
xn1 inner clock vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp1 inner clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
xn2 outer inner vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp2 outer inner vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
.ends pinload

xload1g  clk1g  vddl 0  pinload count=45
xload500 clk500 vddl 0  pinload count=75
xload250 clk250 vddl 0  pinload count=135

* clock spine to sixteen branches, taken as 500 um each
xwclk1g  clk1g  0  cparasitic c=100f
xwclk500 clk500 0  cparasitic c=100f
xwclk250 clk250 0  cparasitic c=100f

* cml2cmos to des8, and each q into the logic, 50 um
xwd     d      0  cparasitic c=10f
xwq0    q0     0  cparasitic c=10f
xwq1    q1     0  cparasitic c=10f
xwq2    q2     0  cparasitic c=10f
xwq3    q3     0  cparasitic c=10f
xwq4    q4     0  cparasitic c=10f
xwq5    q5     0  cparasitic c=10f
xwq6    q6     0  cparasitic c=10f
xwq7    q7     0  cparasitic c=10f

.control
tran 10p 34n
let half = v(vddd)[0]/2

* ------------------------------------------------------------------------------
* Input common mode and clock duty cycle
* ------------------------------------------------------------------------------
meas tran cmdatap avg v(xcdata.sp) from=14n to=30n
meas tran cmdatan avg v(xcdata.sn) from=14n to=30n
meas tran cmclkp  avg v(xcclk.sp)  from=14n to=30n
meas tran cmclkn  avg v(xcclk.sn)  from=14n to=30n
let cmos_in_cm_data = (cmdatap + cmdatan)/2
let cmos_in_cm_clk  = (cmclkp + cmclkn)/2

meas tran clkrise1 when v(clk1g)=half rise=1 td=14n
meas tran clkrise2 when v(clk1g)=half rise=2 td=14n
meas tran clkfall1 when v(clk1g)=half fall=1 td=14n
meas tran clkfall2 when v(clk1g)=half fall=2 td=14n
if clkfall1 gt clkrise1
  let clk1g_duty = (clkfall1 - clkrise1)/(clkrise2 - clkrise1)
else
  let clk1g_duty = (clkfall2 - clkrise1)/(clkrise2 - clkrise1)
end
meas tran ckin when v(ckinp)=v(ckinn) rise=1 td=14n
let clk_delay_ps = (clkrise1 - ckin)*1e12
* an isolated data edge, the previous one is 2 ns earlier
meas tran datadelay trig v(d) val=half cross=1 td=15.5n targ v(xdes.dd) val=half cross=1 td=15.5n
let data_delay_ps = datadelay*1e12

* ------------------------------------------------------------------------------
* Supply currents over four words
* ------------------------------------------------------------------------------
meas tran ivccdata avg i(vccdata) from=14n to=30n
meas tran ivccclk  avg i(vccclk)  from=14n to=30n
meas tran ivdddata avg i(vdddata) from=14n to=30n
meas tran ivddclk  avg i(vddclk)  from=14n to=30n
meas tran ivdddes  avg i(vdddes)  from=14n to=30n
meas tran ivdddiv  avg i(vdddiv)  from=14n to=30n
meas tran ivddload avg i(vddload) from=14n to=30n
let vccv = v(vccd)[0]
let vddv = v(vddd)[0]
let cml2cmos_vcc_ma  = -ivccdata*1e3
let cml2cmos_vdd_ma  = -ivdddata*1e3
let des8_vdd_ma      = -ivdddes*1e3
let clk_cml2cmos_vcc_ma = -ivccclk*1e3
let clk_cml2cmos_vdd_ma = -ivddclk*1e3
let cmos_div_vdd_ma  = -ivdddiv*1e3
let others_vdd_ma    = -ivddload*1e3
let cml2cmos_mw = cml2cmos_vcc_ma*vccv + cml2cmos_vdd_ma*vddv
let des8_mw     = des8_vdd_ma*vddv
let shared_mw   = clk_cml2cmos_vcc_ma*vccv + clk_cml2cmos_vdd_ma*vddv + cmos_div_vdd_ma*vddv
let branch_mw   = cml2cmos_mw + des8_mw + shared_mw/16

* ------------------------------------------------------------------------------
* Timing at the flop pins
* ------------------------------------------------------------------------------
* For each stage the data edges at the flop inputs are placed against both
* sampling edges. Setup is the time to the next sampling edge, hold the time
* since the last one.
let stage1_setup_ps = 1e6
let stage1_hold_ps  = 1e6
let stage2_setup_ps = 1e6
let stage2_hold_ps  = 1e6
let stage3_setup_ps = 1e6
let stage3_hold_ps  = 1e6
let check = 0
while check lt 8
  if check = 0
    set dnode = xdes.dd
    set rnode = clk1g
    set fnode = xdes.ck1n
    let period = 1e-9
    let crossings = 4
  end
  if check = 1
    set dnode = xdes.f1
    set rnode = clk1g
    set fnode = clk1g
    let period = 1e-9
    let crossings = 3
  end
  if check = 2
    set dnode = xdes.r1
    set rnode = clk500
    set fnode = xdes.ck5n
    let period = 2e-9
    let crossings = 2
  end
  if check = 3
    set dnode = xdes.e1
    set rnode = clk500
    set fnode = xdes.ck5n
    let period = 2e-9
    let crossings = 2
  end
  if check = 4
    set dnode = xdes.s0
    set rnode = clk250
    set fnode = xdes.ck25n
    let period = 4e-9
    let crossings = 1
  end
  if check = 5
    set dnode = xdes.s1
    set rnode = clk250
    set fnode = xdes.ck25n
    let period = 4e-9
    let crossings = 1
  end
  if check = 6
    set dnode = xdes.s2
    set rnode = clk250
    set fnode = xdes.ck25n
    let period = 4e-9
    let crossings = 1
  end
  if check = 7
    set dnode = xdes.s3
    set rnode = clk250
    set fnode = xdes.ck25n
    let period = 4e-9
    let crossings = 1
  end
  meas tran edger when v($rnode)=half rise=1 td=12n
  meas tran edgef when v($fnode)=half rise=1 td=12n
  let offset = edgef - edger - floor((edgef - edger)/period)*period
  let setup = 1e6
  let hold = 1e6
  let crossing = 1
  while crossing le crossings
    meas tran tdata when v($dnode)=half cross=$&crossing td=13n
    let phase = tdata - edger - floor((tdata - edger)/period)*period
    if phase lt offset
      let slackhold = phase
      let slacksetup = offset - phase
    else
      let slackhold = phase - offset
      let slacksetup = period - phase
    end
    if slackhold lt hold
      let hold = slackhold
    end
    if slacksetup lt setup
      let setup = slacksetup
    end
    let crossing = crossing + 1
  end
  if check lt 2
    if setup*1e12 lt stage1_setup_ps
      let stage1_setup_ps = setup*1e12
    end
    if hold*1e12 lt stage1_hold_ps
      let stage1_hold_ps = hold*1e12
    end
  end
  if check ge 2
    if check lt 4
      if setup*1e12 lt stage2_setup_ps
        let stage2_setup_ps = setup*1e12
      end
      if hold*1e12 lt stage2_hold_ps
        let stage2_hold_ps = hold*1e12
      end
    end
  end
  if check ge 4
    if setup*1e12 lt stage3_setup_ps
      let stage3_setup_ps = setup*1e12
    end
    if hold*1e12 lt stage3_hold_ps
      let stage3_hold_ps = hold*1e12
    end
  end
  let check = check + 1
end

* ------------------------------------------------------------------------------
* Word timing against clk250
* ------------------------------------------------------------------------------
meas tran wordedge when v(clk250)=half rise=1 td=14n
let word_delay_ps = 1e6
let bit = 0
while bit lt 8
  meas tran qhigh max v(q$&bit) from=14n to=34n
  meas tran qlow  min v(q$&bit) from=14n to=34n
  if qhigh - qlow gt half
    meas tran tq when v(q$&bit)=half cross=1 td=14n
    let late = tq - wordedge - floor((tq - wordedge)/4e-9)*4e-9
    if late*1e12 lt word_delay_ps
      let word_delay_ps = late*1e12
    end
  end
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Bit check against PRBS7
* ------------------------------------------------------------------------------
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let words = 4
let received = vector(32)*0
let word = 0
while word lt words
  let tsample = wordedge + word*4e-9 + 2e-9
  let bit = 0
  while bit lt 8
    meas tran qlevel find v(q$&bit) at=$&tsample
    let received[8*word + bit] = qlevel gt half
    let bit = bit + 1
  end
  let word = word + 1
end

let best_errors = 1e6
let best_offset = -1
let start = 0
while start lt 127
  let errors = 0
  let index = 0
  while index lt 32
    let sent = start + index
    if sent gt 126
      let sent = sent - 127
    end
    if received[index] ne prbs[sent]
      let errors = errors + 1
    end
    let index = index + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let best_offset = start
  end
  let start = start + 1
end
let compared_bits = 32
* from the centre of the last bit of the first checked word to its q edge
let latency_ns = (wordedge + word_delay_ps*1e-12)*1e9 - (0.51 + 0.5*(best_offset + 7))

echo
echo "cmos_in_cm_data_v = $&cmos_in_cm_data"
echo "cmos_in_cm_clk_v = $&cmos_in_cm_clk"
echo "clk1g_duty = $&clk1g_duty"
echo "clk_cml2cmos_delay_ps = $&clk_delay_ps"
echo "des8_data_delay_ps = $&data_delay_ps"
echo "stage1_setup_ps = $&stage1_setup_ps"
echo "stage1_hold_ps = $&stage1_hold_ps"
echo "stage2_setup_ps = $&stage2_setup_ps"
echo "stage2_hold_ps = $&stage2_hold_ps"
echo "stage3_setup_ps = $&stage3_setup_ps"
echo "stage3_hold_ps = $&stage3_hold_ps"
echo "q_after_clk250_rise_ps = $&word_delay_ps"
echo "compared_bits = $&compared_bits"
echo "bit_errors = $&best_errors"
echo "prbs_offset = $&best_offset"
echo "latency_ns = $&latency_ns"
echo "cml2cmos_vcc_ma = $&cml2cmos_vcc_ma"
echo "cml2cmos_vdd_ma = $&cml2cmos_vdd_ma"
echo "des8_vdd_ma = $&des8_vdd_ma"
echo "clk_cml2cmos_vcc_ma = $&clk_cml2cmos_vcc_ma"
echo "clk_cml2cmos_vdd_ma = $&clk_cml2cmos_vdd_ma"
echo "cmos_div_vdd_ma = $&cmos_div_vdd_ma"
echo "others_vdd_ma = $&others_vdd_ma"
echo "cml2cmos_mw = $&cml2cmos_mw"
echo "des8_mw = $&des8_mw"
echo "shared_mw = $&shared_mw"
echo "branch_mw = $&branch_mw"
.endc

.end
