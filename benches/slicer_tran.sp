slicer, decoder and demux input at 8 GHz
* ==============================================================================
* slicer_tran.sp    three slicers and the Gray decoder in transient
* ==============================================================================
.include cells/bias.sp
.include cells/thr_dac.sp
.include cells/slicer.sp
.include cells/gray_dec.sp

* ------------------------------------------------------------------------------
* Supplies, one ammeter per cell
* ------------------------------------------------------------------------------
vcc       vcc    0      {vcc}
vdd       vdd    0      {vdd}
vccs0     vcc    vccs0  0
vccs1     vcc    vccs1  0
vccs2     vcc    vccs2  0
vdds0     vdd    vdds0  0
vdds1     vdd    vdds1  0
vdds2     vdd    vdds2  0
vccdec    vcc    vccdec 0
iref      vcc    iref   500u
rrefout   vcc    iref   100k
xbias     iref   vbt    vcc    0    bias

* ------------------------------------------------------------------------------
* Data, 62.5 ps UI, 300 ohm a side at the linear common mode (vcc - 0.2 V)
* ------------------------------------------------------------------------------
* The input starts at zero so that the operating point leaves the pairs at
* one temperature. Their thermal time constant is about 5 ns, and a large
* input at the operating point would leave an offset of several mV for the
* whole run. Thirty symbols are sampled, one every other UI, and the first
* two only settle the latches. Sixteen PAM4 symbols at +-175 and +-61 mV
* follow, with the odd UIs at other levels. The last twelve lie 8 mV above
* and below each nominal threshold (-118, 0, +118 mV) and are held for two
* UIs, so that the slicer pins reach the level.
.param cm={vcc-0.2}
vdatap    datap  0      pwl
+    0.00p {cm}            190.00p {cm}            210.00p {cm+0.0875}     252.50p {cm+0.0875}
+  272.50p {cm+0.0305}     315.00p {cm+0.0305}     335.00p {cm-0.0875}     377.50p {cm-0.0875}
+  397.50p {cm-0.0305}     440.00p {cm-0.0305}     460.00p {cm+0.0875}     502.50p {cm+0.0875}
+  522.50p {cm+0.0305}     565.00p {cm+0.0305}     585.00p {cm-0.0875}     690.00p {cm-0.0875}
+  710.00p {cm+0.0305}     752.50p {cm+0.0305}     772.50p {cm+0.0875}     815.00p {cm+0.0875}
+  835.00p {cm-0.0305}     877.50p {cm-0.0305}     897.50p {cm+0.0305}     940.00p {cm+0.0305}
+  960.00p {cm+0.0875}    1002.50p {cm+0.0875}    1022.50p {cm-0.0305}    1065.00p {cm-0.0305}
+ 1085.00p {cm-0.0875}    1127.50p {cm-0.0875}    1147.50p {cm+0.0875}    1190.00p {cm+0.0875}
+ 1210.00p {cm+0.0305}    1252.50p {cm+0.0305}    1272.50p {cm-0.0875}    1315.00p {cm-0.0875}
+ 1335.00p {cm-0.0305}    1440.00p {cm-0.0305}    1460.00p {cm+0.0305}    1565.00p {cm+0.0305}
+ 1585.00p {cm-0.0305}    1627.50p {cm-0.0305}    1647.50p {cm-0.0875}    1690.00p {cm-0.0875}
+ 1710.00p {cm+0.0875}    1815.00p {cm+0.0875}    1835.00p {cm-0.0875}    1877.50p {cm-0.0875}
+ 1897.50p {cm-0.0305}    1940.00p {cm-0.0305}    1960.00p {cm+0.0305}    2002.50p {cm+0.0305}
+ 2022.50p {cm-0.0875}    2127.50p {cm-0.0875}    2147.50p {cm+0.0305}    2190.00p {cm+0.0305}
+ 2210.00p {cm+0.0875}    2315.00p {cm+0.0875}    2335.00p {cm-0.0305}    2377.50p {cm-0.0305}
+ 2397.50p {cm+0.0630}    2502.50p {cm+0.0630}    2522.50p {cm+0.0550}    2627.50p {cm+0.0550}
+ 2647.50p {cm+0.0630}    2752.50p {cm+0.0630}    2772.50p {cm+0.0550}    2877.50p {cm+0.0550}
+ 2897.50p {cm+0.0040}    3002.50p {cm+0.0040}    3022.50p {cm-0.0040}    3127.50p {cm-0.0040}
+ 3147.50p {cm+0.0040}    3252.50p {cm+0.0040}    3272.50p {cm-0.0040}    3377.50p {cm-0.0040}
+ 3397.50p {cm-0.0550}    3502.50p {cm-0.0550}    3522.50p {cm-0.0630}    3627.50p {cm-0.0630}
+ 3647.50p {cm-0.0550}    3752.50p {cm-0.0550}    3772.50p {cm-0.0630}
vdatan    datan  0      pwl
+    0.00p {cm}            190.00p {cm}            210.00p {cm-0.0875}     252.50p {cm-0.0875}
+  272.50p {cm-0.0305}     315.00p {cm-0.0305}     335.00p {cm+0.0875}     377.50p {cm+0.0875}
+  397.50p {cm+0.0305}     440.00p {cm+0.0305}     460.00p {cm-0.0875}     502.50p {cm-0.0875}
+  522.50p {cm-0.0305}     565.00p {cm-0.0305}     585.00p {cm+0.0875}     690.00p {cm+0.0875}
+  710.00p {cm-0.0305}     752.50p {cm-0.0305}     772.50p {cm-0.0875}     815.00p {cm-0.0875}
+  835.00p {cm+0.0305}     877.50p {cm+0.0305}     897.50p {cm-0.0305}     940.00p {cm-0.0305}
+  960.00p {cm-0.0875}    1002.50p {cm-0.0875}    1022.50p {cm+0.0305}    1065.00p {cm+0.0305}
+ 1085.00p {cm+0.0875}    1127.50p {cm+0.0875}    1147.50p {cm-0.0875}    1190.00p {cm-0.0875}
+ 1210.00p {cm-0.0305}    1252.50p {cm-0.0305}    1272.50p {cm+0.0875}    1315.00p {cm+0.0875}
+ 1335.00p {cm+0.0305}    1440.00p {cm+0.0305}    1460.00p {cm-0.0305}    1565.00p {cm-0.0305}
+ 1585.00p {cm+0.0305}    1627.50p {cm+0.0305}    1647.50p {cm+0.0875}    1690.00p {cm+0.0875}
+ 1710.00p {cm-0.0875}    1815.00p {cm-0.0875}    1835.00p {cm+0.0875}    1877.50p {cm+0.0875}
+ 1897.50p {cm+0.0305}    1940.00p {cm+0.0305}    1960.00p {cm-0.0305}    2002.50p {cm-0.0305}
+ 2022.50p {cm+0.0875}    2127.50p {cm+0.0875}    2147.50p {cm-0.0305}    2190.00p {cm-0.0305}
+ 2210.00p {cm-0.0875}    2315.00p {cm-0.0875}    2335.00p {cm+0.0305}    2377.50p {cm+0.0305}
+ 2397.50p {cm-0.0630}    2502.50p {cm-0.0630}    2522.50p {cm-0.0550}    2627.50p {cm-0.0550}
+ 2647.50p {cm-0.0630}    2752.50p {cm-0.0630}    2772.50p {cm-0.0550}    2877.50p {cm-0.0550}
+ 2897.50p {cm-0.0040}    3002.50p {cm-0.0040}    3022.50p {cm+0.0040}    3127.50p {cm+0.0040}
+ 3147.50p {cm-0.0040}    3252.50p {cm-0.0040}    3272.50p {cm+0.0040}    3377.50p {cm+0.0040}
+ 3397.50p {cm+0.0550}    3502.50p {cm+0.0550}    3522.50p {cm+0.0630}    3627.50p {cm+0.0630}
+ 3647.50p {cm+0.0550}    3752.50p {cm+0.0550}    3772.50p {cm+0.0630}
rdatap    datap  inp    300
rdatan    datan  inn    300
xwireinp  inp    0      cparasitic c=20f
xwireinn  inn    0      cparasitic c=20f

* ------------------------------------------------------------------------------
* Clock, 8 GHz at L1, one follower to L2 and 200 um to each slicer
* ------------------------------------------------------------------------------
* The sources swing from vcc - 0.25 V to vcc, and each slicer takes its clock
* from its own npn13G2 follower as in clk_tree, so the clock pairs sit at the
* corner's L2. Rising clkp crossings lie 20 ps after the middle of every even
* UI at the source, to allow for the delay of the data source.
vclkp     clkp   0      pulse({vcc-0.25} {vcc} 241.25p 20p 20p 42.5p 125p)
vclkn     clkn   0      pulse({vcc} {vcc-0.25} 241.25p 20p 20p 42.5p 125p)
xfck0p    vcc    clkp   ck0p   0    npn13G2 Nx=1
xtck0p    ck0p   vbt    eck0p  0    npn13G2 Nx=1
xrck0p    eck0p  0      0      rsil w=1u l=30.8u
xwck0p    ck0p   0      cparasitic c=40f
xfck0n    vcc    clkn   ck0n   0    npn13G2 Nx=1
xtck0n    ck0n   vbt    eck0n  0    npn13G2 Nx=1
xrck0n    eck0n  0      0      rsil w=1u l=30.8u
xwck0n    ck0n   0      cparasitic c=40f
xfck1p    vcc    clkp   ck1p   0    npn13G2 Nx=1
xtck1p    ck1p   vbt    eck1p  0    npn13G2 Nx=1
xrck1p    eck1p  0      0      rsil w=1u l=30.8u
xwck1p    ck1p   0      cparasitic c=40f
xfck1n    vcc    clkn   ck1n   0    npn13G2 Nx=1
xtck1n    ck1n   vbt    eck1n  0    npn13G2 Nx=1
xrck1n    eck1n  0      0      rsil w=1u l=30.8u
xwck1n    ck1n   0      cparasitic c=40f
xfck2p    vcc    clkp   ck2p   0    npn13G2 Nx=1
xtck2p    ck2p   vbt    eck2p  0    npn13G2 Nx=1
xrck2p    eck2p  0      0      rsil w=1u l=30.8u
xwck2p    ck2p   0      cparasitic c=40f
xfck2n    vcc    clkn   ck2n   0    npn13G2 Nx=1
xtck2n    ck2n   vbt    eck2n  0    npn13G2 Nx=1
xrck2n    eck2n  0      0      rsil w=1u l=30.8u
xwck2n    ck2n   0      cparasitic c=40f

* ------------------------------------------------------------------------------
* Slicers t0 (ped_down), t1 (none) and t2 (ped_up), all at code 0
* ------------------------------------------------------------------------------
xslicer0  inp inn ck0p ck0n t0p t0n 0 0 0 0 0 0 0    vdds0 vbt vccs0 vdds0 0 slicer
xslicer1  inp inn ck1p ck1n t1p t1n 0 0 0 0 0 0 0    0     vbt vccs1 vdds1 0 slicer
xslicer2  inp inn ck2p ck2n t2p t2n 0 0 0 0 0 0 vdds2 0    vbt vccs2 vdds2 0 slicer
xwt0p     t0p    0      cparasitic c=20f
xwt0n     t0n    0      cparasitic c=20f
xwt1p     t1p    0      cparasitic c=20f
xwt1n     t1n    0      cparasitic c=20f
xwt2p     t2p    0      cparasitic c=20f
xwt2n     t2n    0      cparasitic c=20f

* ------------------------------------------------------------------------------
* Decoder and demux input stand-ins over 150 um
* ------------------------------------------------------------------------------
xdecoder  t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vccdec 0 gray_dec
xwmsbp    msbp   0      cparasitic c=30f
xwmsbn    msbn   0      cparasitic c=30f
xwlsbp    lsbp   0      cparasitic c=30f
xwlsbn    lsbn   0      cparasitic c=30f

xrdmm1    vcc    dmm1   0      rppd w=2u l=1.71u
xrdmm2    vcc    dmm2   0      rppd w=2u l=1.71u
xqdmm1    dmm1   msbp   dmme   0    npn13G2 Nx=1
xqdmm2    dmm2   msbn   dmme   0    npn13G2 Nx=1
xqdmmt    dmme   vbt    dmmt   0    npn13G2 Nx=1
xrdmmt    dmmt   0      0      rsil w=1u l=30.8u
xrdml1    vcc    dml1   0      rppd w=2u l=1.71u
xrdml2    vcc    dml2   0      rppd w=2u l=1.71u
xqdml1    dml1   lsbp   dmle   0    npn13G2 Nx=1
xqdml2    dml2   lsbn   dmle   0    npn13G2 Nx=1
xqdmlt    dmle   vbt    dmlt   0    npn13G2 Nx=1
xrdmlt    dmlt   0      0      rsil w=1u l=30.8u

* Seeding the latch states and a high shunt on every node let the operating
* point converge with several latches on one vbt line.
.nodeset v(xslicer0.mp)={vcc} v(xslicer0.mn)={vcc-0.25} v(t0p)={vcc} v(t0n)={vcc-0.25}
.nodeset v(xslicer1.mp)={vcc} v(xslicer1.mn)={vcc-0.25} v(t1p)={vcc} v(t1n)={vcc-0.25}
.nodeset v(xslicer2.mp)={vcc} v(xslicer2.mn)={vcc-0.25} v(t2p)={vcc} v(t2n)={vcc-0.25}
.option rshunt=1e10

.control
set noaskquit
let samples   = 30
let clock0    = 251.25e-12
let period    = 125e-12
compose level_mv  values 175 -175 175 -175 61 -61 175 -175 61 -61 61 -61 175 -175 61 -175 175 -61 126 110 126 110 8 -8 8 -8 -110 -126 -110 -126
compose want_t0   values 1 0 1 0 1 1 1 0 1 1 1 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1 1 0 1 0
compose want_t1   values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 0 1 0 0 0 0 0
compose want_t2   values 1 0 1 0 0 0 1 0 0 0 0 0 1 0 0 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0
compose want_msb  values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 0 1 0 0 0 0 0
compose want_lsb  values 0 0 0 0 1 1 0 0 1 1 1 1 0 0 1 0 0 1 0 1 0 1 1 1 1 1 1 0 1 0
let k         = 0
let at        = 0
let value     = 0
let errors    = 0
let checked   = 0
let settle    = 0
let settle_min = 100
let count_s   = 0
let count_l   = 0
let sum_s     = 0
let sum_d     = 0
let sum_l     = 0
let max_s     = 0
let max_d     = 0
let max_t     = 0
let max_l     = 0

tran 0.25p 4036p 0 0.5p

let vck  = v(ck1p) - v(ck1n)
let vt0  = v(t0p) - v(t0n)
let vt1  = v(t1p) - v(t1n)
let vt2  = v(t2p) - v(t2n)
let vmsb = v(msbp) - v(msbn)
let vlsb = v(lsbp) - v(lsbn)

* ------------------------------------------------------------------------------
* Decisions: slicers one half period after the edge, decoder at mid-bit
* ------------------------------------------------------------------------------
let k = 2
while k < samples
  let at = clock0 + k*period + 62.5e-12
  meas tran value find vt0 at=$&at
  let errors = errors + ((value gt 0) ne want_t0[k])
  meas tran value find vt1 at=$&at
  let errors = errors + ((value gt 0) ne want_t1[k])
  meas tran value find vt2 at=$&at
  let errors = errors + ((value gt 0) ne want_t2[k])
  let at = clock0 + k*period + 95e-12
  meas tran value find vmsb at=$&at
  let errors = errors + ((value gt 0) ne want_msb[k])
  meas tran value find vlsb at=$&at
  let errors = errors + ((value gt 0) ne want_lsb[k])
  let checked = checked + 5
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Delays on the toggling MSB samples (3 to 17)
* ------------------------------------------------------------------------------
let k = 3
while k < 18
  let at = clock0 + k*period - 30e-12
  let tck = 0
  let tq = 0
  let tm = 0
  meas tran tck when vck=0 rise=1 td=$&at
  meas tran tq when vt1=0 cross=1 td=$&tck
  meas tran tm when vmsb=0 cross=1 td=$&tck
  let ds = 1e12*(tq - tck)
  let dd = 1e12*(tm - tq)
  let sum_s = sum_s + ds
  let sum_d = sum_d + dd
  let max_s = max_s + (ds - max_s)*(ds gt max_s)
  let max_d = max_d + (dd - max_d)*(dd gt max_d)
  let max_t = max_t + (ds + dd - max_t)*((ds + dd) gt max_t)
  let at = clock0 + k*period + 60e-12
  meas tran value find vmsb at=$&at
  let settle = value
  let at = clock0 + k*period + 110e-12
  meas tran value find vmsb at=$&at
  let settle = 100*settle/value
  let settle_min = settle_min + (settle - settle_min)*(settle lt settle_min)
  let count_s = count_s + 1
  let k = k + 1
end

* LSB delay from t2 (samples 19 to 21) and from t0 (samples 27 to 29)
let k = 19
while k < 30
  if k = 22
    let k = 27
  end
  let at = clock0 + k*period - 30e-12
  meas tran tck when vck=0 rise=1 td=$&at
  if k < 22
    meas tran tq when vt2=0 cross=1 td=$&tck
  else
    meas tran tq when vt0=0 cross=1 td=$&tck
  end
  meas tran tm when vlsb=0 cross=1 td=$&tck
  let dl = 1e12*(tm - tq)
  let sum_l = sum_l + dl
  let max_l = max_l + (dl - max_l)*(dl gt max_l)
  let at = clock0 + k*period + 60e-12
  meas tran value find vlsb at=$&at
  let settle = value
  let at = clock0 + k*period + 110e-12
  meas tran value find vlsb at=$&at
  let settle = 100*settle/value
  let settle_min = settle_min + (settle - settle_min)*(settle lt settle_min)
  let count_l = count_l + 1
  let k = k + 1
end

let slicer_clk_to_q_ps     = sum_s/count_s
let decoder_msb_delay_ps   = sum_d/count_s
let decoder_lsb_delay_ps   = sum_l/count_l
echo "decisions_checked = $&checked"
echo "decision_errors = $&errors"
echo "slicer_clk_to_q_ps = $&slicer_clk_to_q_ps"
echo "slicer_clk_to_q_max_ps = $&max_s"
echo "decoder_msb_delay_ps = $&decoder_msb_delay_ps"
echo "decoder_msb_delay_max_ps = $&max_d"
echo "decoder_lsb_delay_ps = $&decoder_lsb_delay_ps"
echo "decoder_lsb_delay_max_ps = $&max_l"
echo "clk_to_decoder_max_ps = $&max_t"
echo "decoder_settled_at_60ps_min_pct = $&settle_min"

* ------------------------------------------------------------------------------
* Supply currents, averaged over the checked samples
* ------------------------------------------------------------------------------
let from = clock0 + 2*period
let to   = clock0 + (samples - 1)*period
meas tran is0 avg i(vccs0) from=$&from to=$&to
meas tran is1 avg i(vccs1) from=$&from to=$&to
meas tran is2 avg i(vccs2) from=$&from to=$&to
meas tran ids0 avg i(vdds0) from=$&from to=$&to
meas tran ids1 avg i(vdds1) from=$&from to=$&to
meas tran ids2 avg i(vdds2) from=$&from to=$&to
meas tran idec avg i(vccdec) from=$&from to=$&to
let slicer_t0_vcc_ma = 1000*is0
let slicer_t1_vcc_ma = 1000*is1
let slicer_t2_vcc_ma = 1000*is2
let slicer_t0_vdd_ma = 1000*ids0
let slicer_t1_vdd_ma = 1000*ids1
let slicer_t2_vdd_ma = 1000*ids2
let decoder_vcc_ma   = 1000*idec
let vcc_v            = mean(v(vcc))
let vdd_v            = mean(v(vdd))
let slicer_t1_mw     = vcc_v*slicer_t1_vcc_ma + vdd_v*slicer_t1_vdd_ma
let slicer_t2_mw     = vcc_v*slicer_t2_vcc_ma + vdd_v*slicer_t2_vdd_ma
let decoder_mw       = vcc_v*decoder_vcc_ma
echo "slicer_t0_vcc_ma = $&slicer_t0_vcc_ma"
echo "slicer_t1_vcc_ma = $&slicer_t1_vcc_ma"
echo "slicer_t2_vcc_ma = $&slicer_t2_vcc_ma"
echo "slicer_t0_vdd_ma = $&slicer_t0_vdd_ma"
echo "slicer_t1_vdd_ma = $&slicer_t1_vdd_ma"
echo "slicer_t2_vdd_ma = $&slicer_t2_vdd_ma"
echo "decoder_vcc_ma = $&decoder_vcc_ma"
echo "slicer_t1_mw = $&slicer_t1_mw"
echo "slicer_t2_mw = $&slicer_t2_mw"
echo "decoder_mw = $&decoder_mw"
.endc
.end
