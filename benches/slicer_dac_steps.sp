thr_dac steps over all codes
* ==============================================================================
* slicer_dac_steps.sp    thr_dac output current at every code
* ==============================================================================
.include cells/bias.sp
.include cells/thr_dac.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc       vcc   0     {vcc}
vdd       vdd   0     {vdd}
iref      vcc   iref  500u
rrefout   vcc   iref  100k
xbias     iref  vbt   vcc   0    bias

* ------------------------------------------------------------------------------
* DAC into the preamp load common mode
* ------------------------------------------------------------------------------
vload     nload 0     {vcc-0.2}
vdacp     nload dacp  0
vdacn     nload dacn  0
* Each code bit is set to 0 or 1 and scaled to the corner's vdd.
vbit5     b5    0     0
vbit4     b4    0     0
vbit3     b3    0     0
vbit2     b2    0     0
vbit1     b1    0     0
vbit0     b0    0     0
ecode5    c5    0     b5    0    {vdd}
ecode4    c4    0     b4    0    {vdd}
ecode3    c3    0     b3    0    {vdd}
ecode2    c2    0     b2    0    {vdd}
ecode1    c1    0     b1    0    {vdd}
ecode0    c0    0     b0    0    {vdd}
xdac      c5 c4 c3 c2 c1 c0 dacp dacn vbt vcc vdd 0 thr_dac

* ------------------------------------------------------------------------------
* Second DAC for the full-scale steps, -32 to 31 at 2 ns and back at 27 ns
* ------------------------------------------------------------------------------
vstepp    nload stepp 0
vstepn    nload stepn 0
vsign     s5    0     pwl(0 {vdd} 1.975n {vdd} 2.025n 0 26.975n 0 27.025n {vdd})
vrest     s4    0     pwl(0 0 1.975n 0 2.025n {vdd} 26.975n {vdd} 27.025n 0)
vddstep   vdd   vddstep 0
xdacstep  s5 s4 s4 s4 s4 s4 stepp stepn vbt vcc vddstep 0 thr_dac

.control
set noaskquit
let delta     = vector(64)
let word      = 0
let index     = 0
let step      = 0
let mean_step = 0
let step_min  = 100
let step_max  = -100

* ------------------------------------------------------------------------------
* Steps over all 64 codes
* ------------------------------------------------------------------------------
* The step is the change of ip - in from one code to the next, in units of
* the mean step. Monotonic means every step above zero.
while word < 64
  let b5 = floor(word/32)
  let b4 = floor(word/16) - 2*floor(word/32)
  let b3 = floor(word/8) - 2*floor(word/16)
  let b2 = floor(word/4) - 2*floor(word/8)
  let b1 = floor(word/2) - 2*floor(word/4)
  let b0 = word - 2*floor(word/2)
  alter vbit5 dc=$&b5
  alter vbit4 dc=$&b4
  alter vbit3 dc=$&b3
  alter vbit2 dc=$&b2
  alter vbit1 dc=$&b1
  alter vbit0 dc=$&b0
  op
  let index = word + 32
  if word > 31
    let index = word - 32
  end
  let delta[index] = i(vdacp) - i(vdacn)
  let word = word + 1
end
let mean_step = (delta[63] - delta[0])/63
let index = 1
while index < 64
  let step = (delta[index] - delta[index - 1])/mean_step
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let index = index + 1
end
let lsb_ua = 1e6*mean_step/2
echo "dac_lsb_current_ua = $&lsb_ua"
echo "dac_step_min_lsb = $&step_min"
echo "dac_step_max_lsb = $&step_max"

* supply currents at the last code: the output pair from the load, the
* divider and reference from vcc and vdd (bias block excluded)
let dac_out_ua = 1e6*(i(vdacp) + i(vdacn))
let dac_vdd_ua = -1e6*(i(vdd) + i(vddstep))
echo "dac_output_ua = $&dac_out_ua"
echo "dac_vdd_ua = $&dac_vdd_ua"

* ------------------------------------------------------------------------------
* Settling of the full-scale steps to half a step of the threshold
* ------------------------------------------------------------------------------
* Half a code step of the threshold is one LSB of current, because each code
* moves ip - in by two.
tran 5p 50n 0 20p
let step_current = i(vstepp) - i(vstepn)
meas tran high_end avg step_current from=24n to=25n
meas tran low_end avg step_current from=49n to=50n
let band = mean_step/2
let away_up = abs(step_current - high_end) gt band
let away_down = abs(step_current - low_end) gt band
meas tran settle_up when away_up=0.5 fall=last from=2n to=25n
meas tran settle_down when away_down=0.5 fall=last from=27n to=50n
let settle_up_ns = 1e9*(settle_up - 2e-9)
let settle_down_ns = 1e9*(settle_down - 27e-9)
let full_scale_ua = 1e6*(high_end - low_end)
echo "dac_full_scale_step_ua = $&full_scale_ua"
echo "dac_settle_up_ns = $&settle_up_ns"
echo "dac_settle_down_ns = $&settle_down_ns"
.endc
.end
