frontend checks: linearity, input short, pad capacitance and termination
* ==============================================================================
* frontend_checks.sp    linearity, input short, pad load and termination
* ==============================================================================
.include cells/bias.sp
.include cells/rx_pad.sp
.include cells/rx_term.sp
.include cells/input_short.sp
.include cells/ctle_hf.sp
.include cells/ctle_lf.sp
.include cells/thr_dac.sp
.include cells/slicer.sp

.param b2=1 b1=1 b0=1
.param muteon=0 amp=0
.param lfcode1=0 lfcode0=1

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vss     vss   0     0
vccb    vccb  0     {vcc}
vcct    vcct  0     {vcc}
vcch    vcch  0     {vcc}
vccl    vccl  0     {vcc}
vccp    vccp  0     {vcc}
vccs    vccs  0     {vcc}
vddh    vddh  0     {vdd}
vdds    vdds  0     {vdd}
iref    vccb  ref   0.5m
rref    vccb  ref   100k

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
vhc2    hc2   0     {vdd*b2}
vhc1    hc1   0     {vdd*b1}
vhc0    hc0   0     {vdd*b0}
vlc1    lc1   0     {vdd*lfcode1}
vlc0    lc0   0     {vdd*lfcode0}
vmute   mute  0     {vdd*muteon}
vzero   zero  0     0

* ------------------------------------------------------------------------------
* Source, 50 ohm a side at the termination common mode, n side mirrored
* ------------------------------------------------------------------------------
ecm     txcm  0     vcm   0    1
* ------------------------------------------------------------------------------
* Slicer clocks held at L2, phase-0 latch transparent
* ------------------------------------------------------------------------------
vclkh   clkh  0     {vcc-0.9}
vclkl   clkl  0     {vcc-1.15}

vtxp    txp   txcm  dc 0 ac 1 sin(0 {amp} 8e9)
etxn    txn   txcm  txp   txcm -1
rtxp    txp   padp  50
rtxn    txn   padn  50

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xbias   ref   vbt   vccb  vss  bias
xpadp   padp  inp   vccp  vss  rx_pad
xpadn   padn  inn   vccp  vss  rx_pad
xwip    inp   vss              cparasitic c=6f           ; 30 um
xwin    inn   vss              cparasitic c=6f
xterm   inp   inn   vcm   vbt  vcct  vss  rx_term
xshort  inp   inn   mute  vcct  vss  input_short
xhf     inp   inn   hfp   hfn  hc2  hc1  hc0  vbt  vcch  vddh  vss  ctle_hf
xwhp    hfp   vss              cparasitic c=20f          ; 100 um
xwhn    hfn   vss              cparasitic c=20f
xlf     hfp   hfn   o0p   o0n  o1p  o1n  lc1  lc0  vbt  vccl  vss   ctle_lf
xw0p    o0p   vss              cparasitic c=20f          ; 100 um
xw0n    o0n   vss              cparasitic c=20f
xw1p    o1p   vss              cparasitic c=20f
xw1n    o1n   vss              cparasitic c=20f
xs00    o0p   o0n   clkh  clkl  q00p  q00n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xs01    o0p   o0n   clkh  clkl  q01p  q01n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xs02    o0p   o0n   clkh  clkl  q02p  q02n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xs10    o1p   o1n   clkl  clkh  q10p  q10n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xs11    o1p   o1n   clkl  clkh  q11p  q11n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xs12    o1p   o1n   clkl  clkh  q12p  q12n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
* error slicers, the fourth preamp on each output
xse0    o0p   o0n   clkh  clkl  qe0p  qe0n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer
xse1    o1p   o1n   clkl  clkh  qe1p  qe1n  zero zero zero zero zero zero zero zero vbt vccs vdds vss slicer


* ------------------------------------------------------------------------------
* Lone pad for its capacitance
* ------------------------------------------------------------------------------
vpadx   padx  0     dc {vcc-0.6} ac 1
xpadx   padx  padxc vccp  vss  rx_pad

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Termination and pad load
* ------------------------------------------------------------------------------
ac dec 10 1e6 2e9
let r_in = mag(v(inp,inn)/v(txp,txn))
meas ac r_lo find r_in at=10e6
let r_term_diff = 100*r_lo/(1-r_lo)
let y_pad = imag(-vpadx#branch)
meas ac ypad find y_pad at=1e9
let c_pad_ff = ypad/(2*pi*1e9)*1e15
print r_term_diff c_pad_ff

* ------------------------------------------------------------------------------
* DC transfer at the outer level
* ------------------------------------------------------------------------------
dc vtxp -0.8 0.8 0.005
let vin = v(inp,inn)
let vout = v(o0p,o0n)
let vout1 = v(o1p,o1n)
meas dc vo_small find vout when vin=0.02
meas dc vo_outer find vout when vin=0.385
meas dc vo_outer_n find vout when vin=-0.385
meas dc vo1_outer find vout1 when vin=0.385
meas dc vi_open find vin when vtxp=0.4
let open_in_mv = vi_open*1000
print open_in_mv
let gain_small = vo_small/0.02
let outer_mv = vo_outer*1000
let outer_n_mv = vo_outer_n*1000
let out1_outer_mv = vo1_outer*1000
let compression_pct = 100*(1 - vo_outer/(0.385*gain_small))
print gain_small outer_mv outer_n_mv out1_outer_mv compression_pct

* ------------------------------------------------------------------------------
* Input short, far end driven
* ------------------------------------------------------------------------------
alterparam muteon=1
reset
dc vtxp -0.8 0.8 0.005
let vin = v(inp,inn)
let vout = v(o0p,o0n)
meas dc vs_in find vin when vtxp=0.4
meas dc vs_zero find vout when vtxp=0
let shorted_in_mv = vs_in*1000
let shorted_zero_mv = vs_zero*1000
print shorted_in_mv shorted_zero_mv

* ------------------------------------------------------------------------------
* 8 GHz at the top code, small and channel-loss swing
* ------------------------------------------------------------------------------
alterparam muteon=0
foreach level 0.01 0.122
  alterparam amp = $level
  reset
  tran 0.5p 3n 0 1p
  let vin = v(inp)-v(inn)
  let vout = v(o0p)-v(o0n)
  meas tran inmax max vin from=2n to=3n
  meas tran inmin min vin from=2n to=3n
  meas tran outmax max vout from=2n to=3n
  meas tran outmin min vout from=2n to=3n
  let gain_8g = (outmax-outmin)/(inmax-inmin)
  let in_pk_mv = (inmax-inmin)/2*1000
  let out_pk_mv = (outmax-outmin)/2*1000
  echo "amplitude $level"
  print in_pk_mv out_pk_mv gain_8g
end
.endc
.end
