char_channel: open-circuit TX differential to the receiver core nodes
* ==============================================================================
* char_channel.sp    channel, pads and termination AC for the model
* ==============================================================================
.include cells/bias.sp
.include cells/rx_pad.sp
.include cells/rx_term.sp
.include cells/input_short.sp
.include cells/ctle_hf.sp
.include benches/channel.sp

* ------------------------------------------------------------------------------
* Supplies, reference and codes
* ------------------------------------------------------------------------------
vss     vss   0     0
vccb    vccb  0     {vcc}
vcct    vcct  0     {vcc}
vcch    vcch  0     {vcc}
vccp    vccp  0     {vcc}
vddh    vddh  0     {vdd}
iref    vccb  ref   0.5m
rref    vccb  ref   100k
vhc2    hc2   0     {vdd}
vhc1    hc1   0     {vdd}
vhc0    hc0   0     {vdd}

* ------------------------------------------------------------------------------
* Transmitter, 50 ohm and 200 fF a side
* ------------------------------------------------------------------------------
* The open-circuit differential voltage is 1 V in AC, so the transfer is read
* directly at the core nodes.
vtxp    srcp  0     dc {vcc-0.6} ac 0.5
vtxn    srcn  0     dc {vcc-0.6} ac 0.5 180
rtxp    srcp  txp   50
rtxn    srcn  txn   50
ctxp    txp   0     200f
ctxn    txn   0     200f

xchannel txp  txn   rxpadp rxpadn channel

* ------------------------------------------------------------------------------
* Receiver front end, loaded by the HF stage
* ------------------------------------------------------------------------------
xbias   ref    vbt   vccb  vss  bias
xpadp   rxpadp corep vccp  vss  rx_pad
xpadn   rxpadn coren vccp  vss  rx_pad
xwpadp  corep  vss               cparasitic c=6f         ; 30 um
xwpadn  coren  vss               cparasitic c=6f
xterm   corep  coren vcm   vbt  vcct  vss  rx_term
xshort  corep  coren vss   vcct  vss  input_short
xhf     corep  coren hfp   hfn  hc2  hc1  hc0  vbt  vcch  vddh  vss  ctle_hf
xwhp    hfp    vss               cparasitic c=20f        ; 100 um
xwhn    hfn    vss               cparasitic c=20f

.control
set num_threads=1
set noaskquit

* ------------------------------------------------------------------------------
* Linear grid for the fit and the pulse, log grid for the error
* ------------------------------------------------------------------------------
ac lin 1601 0 80g
let gain = v(corep) - v(coren)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata char_channel_lin.txt gain_re gain_im

ac dec 40 1e6 4e10
let gain = v(corep) - v(coren)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata char_channel_log.txt gain_re gain_im
.endc
.end
