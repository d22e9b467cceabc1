slicer threshold DAC and pedestal sweep
* ==============================================================================
* slicer_dac.sp    slicer threshold against code and pedestal
* ==============================================================================
.include cells/bias.sp
.include cells/thr_dac.sp
.include cells/slicer.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc       vcc   0     2.5
vdd       vdd   0     1.2
iref      vcc   iref  500u
rrefout   vcc   iref  100k
xbias     iref  vbt   vcc   0    bias

* ------------------------------------------------------------------------------
* Input at the linear common mode
* ------------------------------------------------------------------------------
vcm       cm    0     2.3
vhalf     hp    cm    0
ehalf     hn    cm    hp    cm   -1

* ------------------------------------------------------------------------------
* Slicers at five codes and three pedestal states, master latch transparent
* ------------------------------------------------------------------------------
* Each slicer has its own 300 ohm a side so that the input currents of the
* others do not move its threshold.
vclkp     clkp  0     1.35
vclkn     clkn  0     1.6

rsp_none_m32 hp inp_none_m32 300
rsn_none_m32 hn inn_none_m32 300
xs_none_m32  inp_none_m32 inn_none_m32 clkp clkn outp_none_m32 outn_none_m32 vdd 0 0 0 0 0 0 0 vbt vcc vdd 0 slicer

rsp_none_m1  hp inp_none_m1 300
rsn_none_m1  hn inn_none_m1 300
xs_none_m1   inp_none_m1 inn_none_m1 clkp clkn outp_none_m1 outn_none_m1 vdd vdd vdd vdd vdd vdd 0 0 vbt vcc vdd 0 slicer

rsp_none_0   hp inp_none_0 300
rsn_none_0   hn inn_none_0 300
xs_none_0    inp_none_0 inn_none_0 clkp clkn outp_none_0 outn_none_0 0 0 0 0 0 0 0 0 vbt vcc vdd 0 slicer

rsp_none_1   hp inp_none_1 300
rsn_none_1   hn inn_none_1 300
xs_none_1    inp_none_1 inn_none_1 clkp clkn outp_none_1 outn_none_1 0 0 0 0 0 vdd 0 0 vbt vcc vdd 0 slicer

rsp_none_31  hp inp_none_31 300
rsn_none_31  hn inn_none_31 300
xs_none_31   inp_none_31 inn_none_31 clkp clkn outp_none_31 outn_none_31 0 vdd vdd vdd vdd vdd 0 0 vbt vcc vdd 0 slicer

rsp_up_m32   hp inp_up_m32 300
rsn_up_m32   hn inn_up_m32 300
xs_up_m32    inp_up_m32 inn_up_m32 clkp clkn outp_up_m32 outn_up_m32 vdd 0 0 0 0 0 vdd 0 vbt vcc vdd 0 slicer

rsp_up_m1    hp inp_up_m1 300
rsn_up_m1    hn inn_up_m1 300
xs_up_m1     inp_up_m1 inn_up_m1 clkp clkn outp_up_m1 outn_up_m1 vdd vdd vdd vdd vdd vdd vdd 0 vbt vcc vdd 0 slicer

rsp_up_0     hp inp_up_0 300
rsn_up_0     hn inn_up_0 300
xs_up_0      inp_up_0 inn_up_0 clkp clkn outp_up_0 outn_up_0 0 0 0 0 0 0 vdd 0 vbt vcc vdd 0 slicer

rsp_up_1     hp inp_up_1 300
rsn_up_1     hn inn_up_1 300
xs_up_1      inp_up_1 inn_up_1 clkp clkn outp_up_1 outn_up_1 0 0 0 0 0 vdd vdd 0 vbt vcc vdd 0 slicer

rsp_up_31    hp inp_up_31 300
rsn_up_31    hn inn_up_31 300
xs_up_31     inp_up_31 inn_up_31 clkp clkn outp_up_31 outn_up_31 0 vdd vdd vdd vdd vdd vdd 0 vbt vcc vdd 0 slicer

rsp_down_m32 hp inp_down_m32 300
rsn_down_m32 hn inn_down_m32 300
xs_down_m32  inp_down_m32 inn_down_m32 clkp clkn outp_down_m32 outn_down_m32 vdd 0 0 0 0 0 0 vdd vbt vcc vdd 0 slicer

rsp_down_m1  hp inp_down_m1 300
rsn_down_m1  hn inn_down_m1 300
xs_down_m1   inp_down_m1 inn_down_m1 clkp clkn outp_down_m1 outn_down_m1 vdd vdd vdd vdd vdd vdd 0 vdd vbt vcc vdd 0 slicer

rsp_down_0   hp inp_down_0 300
rsn_down_0   hn inn_down_0 300
xs_down_0    inp_down_0 inn_down_0 clkp clkn outp_down_0 outn_down_0 0 0 0 0 0 0 0 vdd vbt vcc vdd 0 slicer

rsp_down_1   hp inp_down_1 300
rsn_down_1   hn inn_down_1 300
xs_down_1    inp_down_1 inn_down_1 clkp clkn outp_down_1 outn_down_1 0 0 0 0 0 vdd 0 vdd vbt vcc vdd 0 slicer

rsp_down_31  hp inp_down_31 300
rsn_down_31  hn inn_down_31 300
xs_down_31   inp_down_31 inn_down_31 clkp clkn outp_down_31 outn_down_31 0 vdd vdd vdd vdd vdd 0 vdd vbt vcc vdd 0 slicer

* Seeding the latch states and a high shunt on every node let the operating
* point converge. Without them it failed with three slicers on one vbt line.
.nodeset v(xs_none_m32.mp)=2.5 v(xs_none_m32.mn)=2.25 v(xs_none_m32.outp)=2.5 v(xs_none_m32.outn)=2.25
.nodeset v(xs_none_m1.mp)=2.5 v(xs_none_m1.mn)=2.25 v(xs_none_m1.outp)=2.5 v(xs_none_m1.outn)=2.25
.nodeset v(xs_none_0.mp)=2.5 v(xs_none_0.mn)=2.25 v(xs_none_0.outp)=2.5 v(xs_none_0.outn)=2.25
.nodeset v(xs_none_1.mp)=2.5 v(xs_none_1.mn)=2.25 v(xs_none_1.outp)=2.5 v(xs_none_1.outn)=2.25
.nodeset v(xs_none_31.mp)=2.5 v(xs_none_31.mn)=2.25 v(xs_none_31.outp)=2.5 v(xs_none_31.outn)=2.25
.nodeset v(xs_up_m32.mp)=2.5 v(xs_up_m32.mn)=2.25 v(xs_up_m32.outp)=2.5 v(xs_up_m32.outn)=2.25
.nodeset v(xs_up_m1.mp)=2.5 v(xs_up_m1.mn)=2.25 v(xs_up_m1.outp)=2.5 v(xs_up_m1.outn)=2.25
.nodeset v(xs_up_0.mp)=2.5 v(xs_up_0.mn)=2.25 v(xs_up_0.outp)=2.5 v(xs_up_0.outn)=2.25
.nodeset v(xs_up_1.mp)=2.5 v(xs_up_1.mn)=2.25 v(xs_up_1.outp)=2.5 v(xs_up_1.outn)=2.25
.nodeset v(xs_up_31.mp)=2.5 v(xs_up_31.mn)=2.25 v(xs_up_31.outp)=2.5 v(xs_up_31.outn)=2.25
.nodeset v(xs_down_m32.mp)=2.5 v(xs_down_m32.mn)=2.25 v(xs_down_m32.outp)=2.5 v(xs_down_m32.outn)=2.25
.nodeset v(xs_down_m1.mp)=2.5 v(xs_down_m1.mn)=2.25 v(xs_down_m1.outp)=2.5 v(xs_down_m1.outn)=2.25
.nodeset v(xs_down_0.mp)=2.5 v(xs_down_0.mn)=2.25 v(xs_down_0.outp)=2.5 v(xs_down_0.outn)=2.25
.nodeset v(xs_down_1.mp)=2.5 v(xs_down_1.mn)=2.25 v(xs_down_1.outp)=2.5 v(xs_down_1.outn)=2.25
.nodeset v(xs_down_31.mp)=2.5 v(xs_down_31.mn)=2.25 v(xs_down_31.outp)=2.5 v(xs_down_31.outn)=2.25
.option rshunt=1e10

.control
set noaskquit
let failed = 0

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------
* A threshold is the differential input in mV at which the preamp output
* crosses zero. That is the balance point of the master latch in a matched
* slicer. At DC the preamp pair has settled to the temperature of that input,
* so the outer thresholds differ from those at 8 GHz by a few mV.
dc vhalf -0.15 0.15 0.002
let vo = v(xs_none_m32.prep) - v(xs_none_m32.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_none_m32_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_none_m32_mv = $&thr_none_m32_mv"
let vo = v(xs_none_m1.prep) - v(xs_none_m1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_none_m1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_none_m1_mv = $&thr_none_m1_mv"
let vo = v(xs_none_0.prep) - v(xs_none_0.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_none_0_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_none_0_mv = $&thr_none_0_mv"
let vo = v(xs_none_1.prep) - v(xs_none_1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_none_1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_none_1_mv = $&thr_none_1_mv"
let vo = v(xs_none_31.prep) - v(xs_none_31.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_none_31_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_none_31_mv = $&thr_none_31_mv"
let vo = v(xs_up_m32.prep) - v(xs_up_m32.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_up_m32_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_up_m32_mv = $&thr_up_m32_mv"
let vo = v(xs_up_m1.prep) - v(xs_up_m1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_up_m1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_up_m1_mv = $&thr_up_m1_mv"
let vo = v(xs_up_0.prep) - v(xs_up_0.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_up_0_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_up_0_mv = $&thr_up_0_mv"
let vo = v(xs_up_1.prep) - v(xs_up_1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_up_1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_up_1_mv = $&thr_up_1_mv"
let vo = v(xs_up_31.prep) - v(xs_up_31.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_up_31_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_up_31_mv = $&thr_up_31_mv"
let vo = v(xs_down_m32.prep) - v(xs_down_m32.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_down_m32_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_down_m32_mv = $&thr_down_m32_mv"
let vo = v(xs_down_m1.prep) - v(xs_down_m1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_down_m1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_down_m1_mv = $&thr_down_m1_mv"
let vo = v(xs_down_0.prep) - v(xs_down_0.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_down_0_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_down_0_mv = $&thr_down_0_mv"
let vo = v(xs_down_1.prep) - v(xs_down_1.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_down_1_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_down_1_mv = $&thr_down_1_mv"
let vo = v(xs_down_31.prep) - v(xs_down_31.pren)
let crossing = 1
meas dc crossing when vo=0
let thr_down_31_mv = 2000*crossing
if crossing = 1
  let failed = failed + 1
end
echo "thr_down_31_mv = $&thr_down_31_mv"

let lsb_mv        = (thr_none_31_mv - thr_none_m32_mv)/63
let range_low_mv  = thr_none_m32_mv - thr_none_0_mv
let range_high_mv = thr_none_31_mv - thr_none_0_mv
let ped_up_mv     = thr_up_0_mv - thr_none_0_mv
let ped_down_mv   = thr_down_0_mv - thr_none_0_mv
echo "lsb_mv = $&lsb_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "ped_up_mv = $&ped_up_mv"
echo "ped_down_mv = $&ped_down_mv"

* tail and load headroom, ped_down at code -32 over the whole sweep
let tail_low = vecmin(v(xs_down_m32.pe1))
let tail_other = vecmin(v(xs_down_m32.pe2))
let tail_low = tail_low + (tail_other - tail_low)*(tail_other lt tail_low)
let load_low = vecmin(v(xs_down_m32.pren))
echo "preamp_tail_min_v = $&tail_low"
echo "preamp_load_min_v = $&load_low"

echo "failed_measurements = $&failed"
.endc
.end
