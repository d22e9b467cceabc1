ctle: two-stage CTLE peaking from the CTLE input to phase-0 output
* ==============================================================================
* ctle.sp    CTLE AC response at every code, input to out0
* ==============================================================================
.include cells/bias.sp
.include cells/rx_pad.sp
.include cells/rx_term.sp
.include cells/input_short.sp
.include cells/ctle_hf.sp
.include cells/ctle_lf.sp
.include cells/thr_dac.sp
.include cells/slicer.sp

.param b2=0 b1=0 b0=0
.param lfcode1=0 lfcode0=0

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
vmute   mute  0     0
vzero   zero  0     0

* ------------------------------------------------------------------------------
* Source, 50 ohm a side at the termination common mode
* ------------------------------------------------------------------------------
ecm     txcm  0     vcm   0    1
* ------------------------------------------------------------------------------
* Slicer clocks held at L2, phase-0 latch transparent
* ------------------------------------------------------------------------------
vclkh   clkh  0     {vcc-0.9}
vclkl   clkl  0     {vcc-1.15}

vtxp    txp   txcm  dc 0 ac 0.5
vtxn    txn   txcm  dc 0 ac 0.5 180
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

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Operating point and supply currents
* ------------------------------------------------------------------------------
op
let i_bias_ma = -vccb#branch*1000
let i_term_ma = -vcct#branch*1000
let i_ctle_hf_ma = -vcch#branch*1000
let i_ctle_lf_ma = -vccl#branch*1000
let vcm_v = v(vcm)
let out0_cm_v = (v(o0p)+v(o0n))/2
let out1_cm_v = (v(o1p)+v(o1n))/2
let hf_cm_v = (v(hfp)+v(hfn))/2
print i_bias_ma i_term_ma i_ctle_hf_ma i_ctle_lf_ma
print vcm_v hf_cm_v out0_cm_v out1_cm_v

* ------------------------------------------------------------------------------
* AC at every HF code with the LF stage flat (LF 0)
* ------------------------------------------------------------------------------
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam b2 = $bit2
      alterparam b1 = $bit1
      alterparam b0 = $bit0
      reset
      ac dec 40 1e3 1e11
      let code = 4*$bit2 + 2*$bit1 + $bit0
      let chain = mag(v(o0p,o0n)/v(inp,inn))
      let hf = mag(v(hfp,hfn)/v(inp,inn))
      meas ac g_lo find chain at=1e3
      meas ac g_8g find chain at=8e9
      meas ac gdc find chain at=1e3
      meas ac hdc find hf at=1e3
      meas ac h1g find hf at=1e9
      meas ac h8 find hf at=8e9
      meas ac cpk max chain
      let peak_db = 20*log10(g_8g/g_lo)
      let gdc_total = gdc
      let gdc_hf = hdc
      let hf_8g_db = 20*log10(h8/hdc)
      let hf_1g_db = 20*log10(h1g/hdc)

      * rough marks: HF stage 3 dB up, chain peak, chain back at its DC gain
      * (a failed mark prints 0)
      let hf_up = hdc*sqrt(2)
      let near_peak = cpk*0.999
      let fz_hf = 0
      let f_peak = 0
      let f_unity = 0
      meas ac fz_hf when hf=$&hf_up rise=1
      meas ac f_peak when chain=$&near_peak rise=1
      meas ac f_unity when chain=$&g_lo fall=last
      let fz_ghz = fz_hf/1e9
      let fpeak_ghz = f_peak/1e9
      let fback_ghz = f_unity/1e9
      echo "hf_code = $&code, lf_code = 0"
      print gdc_total gdc_hf peak_db hf_8g_db hf_1g_db fz_ghz fpeak_ghz fback_ghz
      if code = 0
        set peaking_low_db = "$&peak_db"
      end
    end
  end
end

* ------------------------------------------------------------------------------
* AC at every LF code with the top HF code
* ------------------------------------------------------------------------------
* The LF stage's gain at 8 GHz over DC is its shelf depth, since the shelf's
* upper corner lies far below 8 GHz.
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
foreach lbit1 0 1
  foreach lbit0 0 1
    alterparam lfcode1 = $lbit1
    alterparam lfcode0 = $lbit0
    reset
    ac dec 40 1e3 1e11
    let code = 2*$lbit1 + $lbit0
    let chain = mag(v(o0p,o0n)/v(inp,inn))
    let lf = mag(v(o0p,o0n)/v(hfp,hfn))
    meas ac g_lo find chain at=1e3
    meas ac g_8g find chain at=8e9
    meas ac l0 find lf at=1e3
    meas ac l8 find lf at=8e9
    let peak_db = 20*log10(g_8g/g_lo)
    let lf_8g_db = 20*log10(l8/l0)
    let gdc_lf = l0
    echo "hf_code = 7, lf_code = $&code"
    print gdc_lf lf_8g_db peak_db
    set lf_8g_db_$&code = "$&lf_8g_db"
    if code = 3
      set peaking_top_db = "$&peak_db"
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "peaking_top_db = $peaking_top_db"
echo "peaking_low_db = $peaking_low_db"
echo "lf_gain_8g_db_0 = $lf_8g_db_0"
echo "lf_gain_8g_db_1 = $lf_8g_db_1"
echo "lf_gain_8g_db_2 = $lf_8g_db_2"
echo "lf_gain_8g_db_3 = $lf_8g_db_3"
.endc
.end
