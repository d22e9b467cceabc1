char_ctle: CTLE AC at every code and output noise at the nominal code
* ==============================================================================
* char_ctle.sp    CTLE transfer and noise for the model
* ==============================================================================
.include cells/bias.sp
.include cells/rx_pad.sp
.include cells/rx_term.sp
.include cells/input_short.sp
.include cells/ctle_hf.sp
.include cells/ctle_lf.sp
.include cells/thr_dac.sp
.include cells/slicer.sp

.param hb2=1 hb1=1 hb0=1 lb1=0 lb0=1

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
vhc2    hc2   0     {vdd*hb2}
vhc1    hc1   0     {vdd*hb1}
vhc0    hc0   0     {vdd*hb0}
vlc1    lc1   0     {vdd*lb1}
vlc0    lc0   0     {vdd*lb0}
vmute   mute  0     0
vzero   zero  0     0

* ------------------------------------------------------------------------------
* Source, 50 ohm and 200 fF a side
* ------------------------------------------------------------------------------
vtxp    srcp  0     dc {vcc-0.6} ac 0.5
vtxn    srcn  0     dc {vcc-0.6} ac 0.5 180
rtxp    srcp  padp  50
rtxn    srcn  padn  50
ctxp    padp  0     200f
ctxn    padn  0     200f

* ------------------------------------------------------------------------------
* Slicer clocks held at L2, phase-0 latch transparent
* ------------------------------------------------------------------------------
vclkh   clkh  0     {vcc-0.9}
vclkl   clkl  0     {vcc-1.15}

* ------------------------------------------------------------------------------
* Front end and CTLE with the slicers as loads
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
* Output noise at the nominal code (HF 7, LF 1)
* ------------------------------------------------------------------------------
noise v(o0p,o0n) vtxp dec 20 1e6 1e11
setplot noise2
let noise_total = onoise_total
wrdata char_ctle_noise.txt noise_total

* ------------------------------------------------------------------------------
* AC of each stage, HF codes at LF code 1, then LF codes at HF code 7
* ------------------------------------------------------------------------------
* Each code costs a full operating point, so the stages are swept apart and
* the model takes the product. The LF sweep gives the product's error against
* the whole chain. The nominal code (HF 7, LF 1) belongs to both sweeps and is
* run once, its file written under both names.
alterparam lb1 = 0
alterparam lb0 = 1
foreach h2 0 1
  foreach h1 0 1
    foreach h0 0 1
      alterparam hb2 = $h2
      alterparam hb1 = $h1
      alterparam hb0 = $h0
      reset
      ac dec 40 1e6 8e10
      let first = v(hfp,hfn)/v(inp,inn)
      let second = v(o0p,o0n)/v(hfp,hfn)
      let first_re = real(first)
      let first_im = imag(first)
      let second_re = real(second)
      let second_im = imag(second)
      wrdata char_ctle_hf_$h2$h1$h0 first_re first_im second_re second_im
      if $h2 eq 1 and $h1 eq 1 and $h0 eq 1
        wrdata char_ctle_lf_01 first_re first_im second_re second_im
      end
    end
  end
end

alterparam hb2 = 1
alterparam hb1 = 1
alterparam hb0 = 1
foreach l1 0 1
  foreach l0 0 1
    if $l1 eq 1 or $l0 eq 0
      alterparam lb1 = $l1
      alterparam lb0 = $l0
      reset
      ac dec 40 1e6 8e10
      let first = v(hfp,hfn)/v(inp,inn)
      let second = v(o0p,o0n)/v(hfp,hfn)
      let first_re = real(first)
      let first_im = imag(first)
      let second_re = real(second)
      let second_im = imag(second)
      wrdata char_ctle_lf_$l1$l0 first_re first_im second_re second_im
    end
  end
end
.endc
.end
