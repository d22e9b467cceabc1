channel AC, SDD21 into 100 ohm differential
* ==============================================================================
* channel_ac.sp    SDD21 of the host-trace channel
* ==============================================================================

.include benches/channel.sp

* source and load
vsp  sp   0  dc 0  ac  0.5                 ; 1 V differential
vsn  sn   0  dc 0  ac -0.5
rsp  sp   inp  50                          ; matched, 50 ohm odd mode per side
rsn  sn   inn  50

xchannel  inp inn outp outn  channel

rload  outp outn  100                      ; matched 100 ohm differential

* With a matched source and load SDD21 is twice the differential output.
.control
ac lin 1201 0 60g
let gain = 2 * (v(outp) - v(outn))
let gain_db = db(gain)
meas ac sdd21_8g_db find gain_db at=8e9
let real = real(gain)
let imag = imag(gain)
wrdata channel_ac.txt real imag
echo "sdd21_8g_db = $&sdd21_8g_db"
.endc

.end
