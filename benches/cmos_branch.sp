cmos_branch    2 Gb/s CML streams through cml2cmos and des8, early and late data
* ==============================================================================
* cmos_branch.sp    CML data and clock through the CMOS branch
* ==============================================================================

.include cells/bias.sp
.include cells/clk_buf.sp
.include cells/cml2cmos.sp
.include cells/des8.sp
.include cells/cmos_div.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Data edges after the 1 GHz divider edge, both at their L1 sources
* ------------------------------------------------------------------------------
* The demux outputs cross 170 to 197 ps after the 1 GHz divider output on the
* clock_demux bench. The early and late branches cross about 135 and 225 ps
* after it, which brackets that spread with about 30 ps to spare either side.
.param early = 95p
.param late  = 185p

* ------------------------------------------------------------------------------
* Supplies, one source per cell for the current figures
* ------------------------------------------------------------------------------
vccdata vccd   0  {vcc}
vccdatb vccdb  0  {vcc}
vccclk  vccc   0  {vcc}
vccbias vccb   0  {vcc}
vccsrc  vccs   0  {vcc}
vdddata vddd   0  {vdd}
vdddatb vdddb  0  {vdd}
vddclk  vddc   0  {vdd}
vdddes  vdds   0  {vdd}
vdddesb vddsb  0  {vdd}
vdddiv  vddv   0  {vdd}
vddload vddl   0  {vdd}

iref    vccb   iref  500u
riref   vccb   iref  100k
xbias   iref   vbt   vccb  0  bias

* The reference loop starts Newton far from its solution, and at tt the
* kit's self-heating nodes then go to NaN and no operating point is found.
.nodeset v(vbt)=0.958 v(iref)=1.773 v(xbias.eref)=0.112

* ------------------------------------------------------------------------------
* Demux outputs: L1 behind the 1026 ohm latch load, 20 ps edges, 300 um of wire
* ------------------------------------------------------------------------------
* PRBS7 from the all-ones seed, one bit every 0.5 ns. The listed edges lie
* 60 ps after the clock source edges and td moves them to early or late.
vhigh   high   0  {vcc}
vdataap  srcdap  high  pwl(
+ 0.00n 0 3.75n 0 3.77n -0.25 6.75n -0.25 6.77n 0 7.25n 0 7.27n -0.25
+ 9.75n -0.25 9.77n 0 10.75n 0 10.77n -0.25 12.75n -0.25 12.77n 0 13.25n 0
+ 13.27n -0.25 13.75n -0.25 13.77n 0 14.25n 0 14.27n -0.25 15.75n -0.25
+ 15.77n 0 17.75n 0 17.77n -0.25 18.75n -0.25 18.77n 0 19.25n 0 19.27n -0.25
+ 20.75n -0.25 20.77n 0 21.25n 0 21.27n -0.25 21.75n -0.25 21.77n 0 22.75n 0
+ 22.77n -0.25 23.75n -0.25 23.77n 0 25.25n 0 25.27n -0.25 25.75n -0.25
+ 25.77n 0 26.25n 0 26.27n -0.25 26.75n -0.25 26.77n 0 27.25n 0 27.27n -0.25
+ 28.25n -0.25 28.27n 0 30.75n 0 30.77n -0.25 31.25n -0.25 31.27n 0 31.75n 0
+ 31.77n -0.25 33.75n -0.25 33.77n 0 ) td={early-60p}
vdataan  srcdan  high  pwl(
+ 0.00n -0.25 3.75n -0.25 3.77n 0 6.75n 0 6.77n -0.25 7.25n -0.25 7.27n 0
+ 9.75n 0 9.77n -0.25 10.75n -0.25 10.77n 0 12.75n 0 12.77n -0.25 13.25n -0.25
+ 13.27n 0 13.75n 0 13.77n -0.25 14.25n -0.25 14.27n 0 15.75n 0 15.77n -0.25
+ 17.75n -0.25 17.77n 0 18.75n 0 18.77n -0.25 19.25n -0.25 19.27n 0 20.75n 0
+ 20.77n -0.25 21.25n -0.25 21.27n 0 21.75n 0 21.77n -0.25 22.75n -0.25
+ 22.77n 0 23.75n 0 23.77n -0.25 25.25n -0.25 25.27n 0 25.75n 0 25.77n -0.25
+ 26.25n -0.25 26.27n 0 26.75n 0 26.77n -0.25 27.25n -0.25 27.27n 0 28.25n 0
+ 28.27n -0.25 30.75n -0.25 30.77n 0 31.25n 0 31.27n -0.25 31.75n -0.25
+ 31.77n 0 33.75n 0 33.77n -0.25 ) td={early-60p}
vdatabp  srcdbp  high  pwl(
+ 0.00n 0 3.75n 0 3.77n -0.25 6.75n -0.25 6.77n 0 7.25n 0 7.27n -0.25
+ 9.75n -0.25 9.77n 0 10.75n 0 10.77n -0.25 12.75n -0.25 12.77n 0 13.25n 0
+ 13.27n -0.25 13.75n -0.25 13.77n 0 14.25n 0 14.27n -0.25 15.75n -0.25
+ 15.77n 0 17.75n 0 17.77n -0.25 18.75n -0.25 18.77n 0 19.25n 0 19.27n -0.25
+ 20.75n -0.25 20.77n 0 21.25n 0 21.27n -0.25 21.75n -0.25 21.77n 0 22.75n 0
+ 22.77n -0.25 23.75n -0.25 23.77n 0 25.25n 0 25.27n -0.25 25.75n -0.25
+ 25.77n 0 26.25n 0 26.27n -0.25 26.75n -0.25 26.77n 0 27.25n 0 27.27n -0.25
+ 28.25n -0.25 28.27n 0 30.75n 0 30.77n -0.25 31.25n -0.25 31.27n 0 31.75n 0
+ 31.77n -0.25 33.75n -0.25 33.77n 0 ) td={late-60p}
vdatabn  srcdbn  high  pwl(
+ 0.00n -0.25 3.75n -0.25 3.77n 0 6.75n 0 6.77n -0.25 7.25n -0.25 7.27n 0
+ 9.75n 0 9.77n -0.25 10.75n -0.25 10.77n 0 12.75n 0 12.77n -0.25 13.25n -0.25
+ 13.27n 0 13.75n 0 13.77n -0.25 14.25n -0.25 14.27n 0 15.75n 0 15.77n -0.25
+ 17.75n -0.25 17.77n 0 18.75n 0 18.77n -0.25 19.25n -0.25 19.27n 0 20.75n 0
+ 20.77n -0.25 21.25n -0.25 21.27n 0 21.75n 0 21.77n -0.25 22.75n -0.25
+ 22.77n 0 23.75n 0 23.77n -0.25 25.25n -0.25 25.27n 0 25.75n 0 25.77n -0.25
+ 26.25n -0.25 26.27n 0 26.75n 0 26.77n -0.25 27.25n -0.25 27.27n 0 28.25n 0
+ 28.27n -0.25 30.75n -0.25 30.77n 0 31.25n 0 31.27n -0.25 31.75n -0.25
+ 31.77n 0 33.75n 0 33.77n -0.25 ) td={late-60p}

rdataap srcdap dinap 1026
rdataan srcdan dinan 1026
rdatabp srcdbp dinbp 1026
rdatabn srcdbn dinbn 1026
xwdatap dinap  0  cparasitic c=60f
xwdatan dinan  0  cparasitic c=60f
xwdatbp dinbp  0  cparasitic c=60f
xwdatbn dinbn  0  cparasitic c=60f

* ------------------------------------------------------------------------------
* 1 GHz divider output: L1 behind the 513 ohm latch load, then its follower
* ------------------------------------------------------------------------------
vclkp   srcckp high  pulse(-0.25 0 0.19n 20p 20p 480p 1n)
vclkn   srcckn high  pulse(0 -0.25 0.19n 20p 20p 480p 1n)
rclkp   srcckp ckl1p 513
rclkn   srcckn ckl1n 513
xfclkp  vccs   ckl1p ckl2p  0  npn13G2 Nx=1
xfclkn  vccs   ckl1n ckl2n  0  npn13G2 Nx=1
xtclkp  ckl2p  vbt   rtclkp 0  npn13G2 Nx=1
xtclkn  ckl2n  vbt   rtclkn 0  npn13G2 Nx=1
xrclkp  rtclkp 0  0  rsil w=1u l=30.8u
xrclkn  rtclkn 0  0  rsil w=1u l=30.8u

* ------------------------------------------------------------------------------
* Shared clock path
* ------------------------------------------------------------------------------
xclkbuf ckl2p  ckl2n  ckinp  ckinn  vbt  vccc 0  clk_buf
xwclkp  ckinp  0  cparasitic c=60f
xwclkn  ckinn  0  cparasitic c=60f
xcclk   ckinp  ckinn  clk1g  vbt  vccc vddc 0  cml2cmos
xdiv    clk1g  clk500 clk250 vddv 0  cmos_div

* ------------------------------------------------------------------------------
* Branches under test
* ------------------------------------------------------------------------------
xcdataa dinap  dinan  da     vbt  vccd  vddd  0  cml2cmos
xdesa   da clk1g clk500 clk250 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdds  0  des8
xcdatab dinbp  dinbn  db     vbt  vccdb vdddb 0  cml2cmos
xdesb   db clk1g clk500 clk250 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vddsb 0  des8

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The other fourteen branches load each clock with their flop and inverter
* clock pins, modelled as the first two inverters of a kit flop clock input:
* 42 pins on clk1g, 70 on clk500 and 126 on clk250.
.subckt pinload clock vdd vss count=1
xn1 inner clock vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp1 inner clock vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
xn2 outer inner vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m={count}
xp2 outer inner vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m={count}
.ends pinload

xload1g  clk1g  vddl 0  pinload count=42
xload500 clk500 vddl 0  pinload count=70
xload250 clk250 vddl 0  pinload count=126

* clock spine to sixteen branches, taken as 500 um each
xwclk1g  clk1g  0  cparasitic c=100f
xwclk500 clk500 0  cparasitic c=100f
xwclk250 clk250 0  cparasitic c=100f

* cml2cmos to des8, and each q into the logic, 50 um
xwda    da     0  cparasitic c=10f
xwdb    db     0  cparasitic c=10f
xwqa0   qa0    0  cparasitic c=10f
xwqa1   qa1    0  cparasitic c=10f
xwqa2   qa2    0  cparasitic c=10f
xwqa3   qa3    0  cparasitic c=10f
xwqa4   qa4    0  cparasitic c=10f
xwqa5   qa5    0  cparasitic c=10f
xwqa6   qa6    0  cparasitic c=10f
xwqa7   qa7    0  cparasitic c=10f
xwqb0   qb0    0  cparasitic c=10f
xwqb1   qb1    0  cparasitic c=10f
xwqb2   qb2    0  cparasitic c=10f
xwqb3   qb3    0  cparasitic c=10f
xwqb4   qb4    0  cparasitic c=10f
xwqb5   qb5    0  cparasitic c=10f
xwqb6   qb6    0  cparasitic c=10f
xwqb7   qb7    0  cparasitic c=10f

.control
tran 10p 34n
let half = v(vddd)[0]/2
let failed = 0

* ------------------------------------------------------------------------------
* Input common mode and clock duty cycle
* ------------------------------------------------------------------------------
meas tran cmdatap avg v(xcdataa.sp) from=14n to=30n
meas tran cmdatan avg v(xcdataa.sn) from=14n to=30n
meas tran cmclkp  avg v(xcclk.sp)   from=14n to=30n
meas tran cmclkn  avg v(xcclk.sn)   from=14n to=30n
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
let ckl2 = v(ckl2p) - v(ckl2n)
meas tran ckin when ckl2=0 rise=1 td=14n
let clk_path_delay_ps = (clkrise1 - ckin)*1e12
* an isolated data edge, the previous one is 2 ns earlier
meas tran datadelay trig v(da) val=half cross=1 td=15.5n targ v(xdesa.dd) val=half cross=1 td=15.5n
let data_delay_ps = datadelay*1e12

* ------------------------------------------------------------------------------
* Data edges against the divider output at L2
* ------------------------------------------------------------------------------
* Offset of each data crossing after the last 1 GHz crossing, over eight edges,
* for comparison with the demux outputs of the clock_demux bench.
foreach branch a b
  let dat = v(din{$branch}p) - v(din{$branch}n)
  let lowest = 1
  let highest = -1
  let crossing = 1
  while crossing le 8
    let tdata = 0
    meas tran tdata when dat=0 cross=$&crossing td=14n
    if tdata = 0
      echo "Error: no data crossing $&crossing of branch $branch"
      let failed = failed + 1
    end
    let offset = tdata - ckin - floor((tdata - ckin)/0.5e-9)*0.5e-9
    if offset lt lowest
      let lowest = offset
    end
    if offset gt highest
      let highest = offset
    end
    let crossing = crossing + 1
  end
  let cml_offset_min_{$branch} = lowest*1e12
  let cml_offset_max_{$branch} = highest*1e12
end

* ------------------------------------------------------------------------------
* Supply currents over four words, branch a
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
let clk_path_vcc_ma  = -ivccclk*1e3
let clk_path_vdd_ma  = -ivddclk*1e3
let cmos_div_vdd_ma  = -ivdddiv*1e3
let others_vdd_ma    = -ivddload*1e3
let cml2cmos_mw = cml2cmos_vcc_ma*vccv + cml2cmos_vdd_ma*vddv
let des8_mw     = des8_vdd_ma*vddv
let shared_mw   = clk_path_vcc_ma*vccv + clk_path_vdd_ma*vddv + cmos_div_vdd_ma*vddv
let branch_mw   = cml2cmos_mw + des8_mw + shared_mw/16

* ------------------------------------------------------------------------------
* Timing at the flop pins
* ------------------------------------------------------------------------------
* For each stage the data edges at the flop inputs are placed against both
* sampling edges. Setup is the time to the next sampling edge, hold the time
* since the last one. Each figure is the worst of both branches. The first
* stage takes its first 20 data edges after 13 ns (8 for the f1 to e1 step),
* because the narrowest bits of the PRBS7 come late in the run.
let stage1_setup_ps = 1e6
let stage1_hold_ps  = 1e6
let stage2_setup_ps = 1e6
let stage2_hold_ps  = 1e6
let stage3_setup_ps = 1e6
let stage3_hold_ps  = 1e6
foreach branch a b
  let branch_setup_ps = 1e6
  let branch_hold_ps  = 1e6
  let check = 0
  while check lt 8
    if check = 0
      set dnode = xdes{$branch}.dd
      set rnode = clk1g
      set fnode = xdes{$branch}.ck1n
      let period = 1e-9
      let crossings = 20
    end
    if check = 1
      set dnode = xdes{$branch}.f1
      set rnode = clk1g
      set fnode = clk1g
      let period = 1e-9
      let crossings = 8
    end
    if check = 2
      set dnode = xdes{$branch}.r1
      set rnode = clk500
      set fnode = xdes{$branch}.ck5n
      let period = 2e-9
      let crossings = 2
    end
    if check = 3
      set dnode = xdes{$branch}.e1
      set rnode = clk500
      set fnode = xdes{$branch}.ck5n
      let period = 2e-9
      let crossings = 2
    end
    if check = 4
      set dnode = xdes{$branch}.s0
      set rnode = clk250
      set fnode = xdes{$branch}.ck25n
      let period = 4e-9
      let crossings = 1
    end
    if check = 5
      set dnode = xdes{$branch}.s1
      set rnode = clk250
      set fnode = xdes{$branch}.ck25n
      let period = 4e-9
      let crossings = 1
    end
    if check = 6
      set dnode = xdes{$branch}.s2
      set rnode = clk250
      set fnode = xdes{$branch}.ck25n
      let period = 4e-9
      let crossings = 1
    end
    if check = 7
      set dnode = xdes{$branch}.s3
      set rnode = clk250
      set fnode = xdes{$branch}.ck25n
      let period = 4e-9
      let crossings = 1
    end
    let edger = 0
    let edgef = 0
    meas tran edger when v($rnode)=half rise=1 td=12n
    meas tran edgef when v($fnode)=half rise=1 td=12n
    if edger = 0 or edgef = 0
      echo "Error: no sampling edge on $rnode or $fnode"
      let failed = failed + 1
    end
    let offset = edgef - edger - floor((edgef - edger)/period)*period
    let setup = 1e6
    let hold = 1e6
    let crossing = 1
    while crossing le crossings
      let tdata = 0
      meas tran tdata when v($dnode)=half cross=$&crossing td=13n
      if tdata = 0
        echo "Error: no data edge $&crossing on $dnode"
        let failed = failed + 1
      end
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
      if setup*1e12 lt branch_setup_ps
        let branch_setup_ps = setup*1e12
      end
      if hold*1e12 lt branch_hold_ps
        let branch_hold_ps = hold*1e12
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
  let stage1_setup_{$branch}_ps = branch_setup_ps
  let stage1_hold_{$branch}_ps  = branch_hold_ps
  if branch_setup_ps lt stage1_setup_ps
    let stage1_setup_ps = branch_setup_ps
  end
  if branch_hold_ps lt stage1_hold_ps
    let stage1_hold_ps = branch_hold_ps
  end
end

* ------------------------------------------------------------------------------
* Word timing against clk250
* ------------------------------------------------------------------------------
meas tran wordedge when v(clk250)=half rise=1 td=14n
let word_delay_ps = 1e6
let bit = 0
while bit lt 8
  meas tran qhigh max v(qa$&bit) from=14n to=34n
  meas tran qlow  min v(qa$&bit) from=14n to=34n
  if qhigh - qlow gt half
    meas tran tq when v(qa$&bit)=half cross=1 td=14n
    let lag = tq - wordedge - floor((tq - wordedge)/4e-9)*4e-9
    if lag*1e12 lt word_delay_ps
      let word_delay_ps = lag*1e12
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
let bit_errors = 0
foreach branch a b
  let received = vector(32)*0
  let word = 0
  while word lt words
    let tsample = wordedge + word*4e-9 + 2e-9
    let bit = 0
    while bit lt 8
      meas tran qlevel find v(q{$branch}$&bit) at=$&tsample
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
  let bit_errors_{$branch} = best_errors
  let prbs_offset_{$branch} = best_offset
  let bit_errors = bit_errors + best_errors
end
let compared_bits = 64

* from the centre of the last bit of the first checked word to its q edge, branch a
let source = v(srcdap) - v(srcdan)
meas tran firstedge when source=0 cross=1
let latency_ns = (wordedge + word_delay_ps*1e-12 - firstedge + 3.76e-9)*1e9 - (0.51 + 0.5*(prbs_offset_a + 7))

echo
echo "cmos_in_cm_data_v = $&cmos_in_cm_data"
echo "cmos_in_cm_clk_v = $&cmos_in_cm_clk"
echo "clk1g_duty = $&clk1g_duty"
echo "clk_path_delay_ps = $&clk_path_delay_ps"
echo "des8_data_delay_ps = $&data_delay_ps"
echo "cml_offset_min_early_ps = $&cml_offset_min_a"
echo "cml_offset_max_early_ps = $&cml_offset_max_a"
echo "cml_offset_min_late_ps = $&cml_offset_min_b"
echo "cml_offset_max_late_ps = $&cml_offset_max_b"
echo "stage1_setup_early_ps = $&stage1_setup_a_ps"
echo "stage1_hold_early_ps = $&stage1_hold_a_ps"
echo "stage1_setup_late_ps = $&stage1_setup_b_ps"
echo "stage1_hold_late_ps = $&stage1_hold_b_ps"
echo "stage1_setup_ps = $&stage1_setup_ps"
echo "stage1_hold_ps = $&stage1_hold_ps"
echo "stage2_setup_ps = $&stage2_setup_ps"
echo "stage2_hold_ps = $&stage2_hold_ps"
echo "stage3_setup_ps = $&stage3_setup_ps"
echo "stage3_hold_ps = $&stage3_hold_ps"
echo "q_after_clk250_rise_ps = $&word_delay_ps"
echo "compared_bits = $&compared_bits"
echo "bit_errors_early = $&bit_errors_a"
echo "bit_errors_late = $&bit_errors_b"
echo "bit_errors = $&bit_errors"
echo "latency_ns = $&latency_ns"
echo "cml2cmos_vcc_ma = $&cml2cmos_vcc_ma"
echo "cml2cmos_vdd_ma = $&cml2cmos_vdd_ma"
echo "des8_vdd_ma = $&des8_vdd_ma"
echo "clk_path_vcc_ma = $&clk_path_vcc_ma"
echo "clk_path_vdd_ma = $&clk_path_vdd_ma"
echo "cmos_div_vdd_ma = $&cmos_div_vdd_ma"
echo "others_vdd_ma = $&others_vdd_ma"
echo "cml2cmos_mw = $&cml2cmos_mw"
echo "des8_mw = $&des8_mw"
echo "shared_mw = $&shared_mw"
echo "branch_mw = $&branch_mw"
echo "failed_measurements = $&failed"
if failed gt 0
  echo "Error: $&failed measurements failed"
end
.endc

.end
