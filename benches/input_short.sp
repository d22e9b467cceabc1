input short: on resistance and off capacitance at the pad node
* ==============================================================================
* input_short.sp    on resistance and pad load of the input short
* ==============================================================================
.include cells/input_short.sp

.param muteon=1

vss     vss   0     0
vcc     vcc   0     {vcc}
vmute   mute  0     {vdd*muteon}

* ------------------------------------------------------------------------------
* Both pad nodes at the CTLE input common mode
* ------------------------------------------------------------------------------
vp      inp   0     dc {vcc-0.6} ac 1
vn      inn   0     dc {vcc-0.59}
xshort  inp   inn   mute  vcc  vss  input_short

.control
set num_threads=1

* ------------------------------------------------------------------------------
* On, 10 mV across
* ------------------------------------------------------------------------------
op
let gate_on_v = v(xshort.gate)
let r_on_ohm = -0.01/i(vn)
print gate_on_v r_on_ohm

* ------------------------------------------------------------------------------
* Off, load at one pad node
* ------------------------------------------------------------------------------
alterparam muteon=0
reset
op
let gate_off_v = v(xshort.gate)
print gate_off_v
ac lin 1 1e9 1e9
let c_off_ff = -imag(i(vp))/(2*pi*1e9)*1e15
print c_off_ff
.endc
.end
