channel single-pulse response into 100 ohm differential
* ==============================================================================
* channel_pulse.sp    one 62.5 ps pulse through the host-trace channel
* ==============================================================================

.include benches/channel.sp

* 1 V differential pulse, 62.5 ps at half height, 33.3 ps ramps (20 ps 20-80 %)
vsp  sp  0  PWL(0 0  83.35p 0  116.65p  0.5  145.85p  0.5  179.15p 0)
vsn  sn  0  PWL(0 0  83.35p 0  116.65p -0.5  145.85p -0.5  179.15p 0)
rsp  sp  inp  50                           ; bench transmitter impedance per side
rsn  sn  inn  50

xchannel  inp inn outp outn  channel

rload  outp outn  100                      ; matched 100 ohm differential

.control
tran 0.5p 3n 0 0.5p
let out = v(outp) - v(outn)
meas tran pulse_peak max out
meas tran pulse_peak_time when out=pulse_peak
wrdata channel_pulse.txt out
echo "pulse_peak_v = $&pulse_peak"
echo "pulse_peak_time_s = $&pulse_peak_time"
.endc

.end
