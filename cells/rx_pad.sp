* ==============================================================================
* rx_pad.sp    receive pad with ESD diodes and pad capacitance
* ==============================================================================
* The kit's bondpad model is empty. The explicit capacitor brings pad and both
* ESD diodes to 200 fF at the 1.9 V pad bias.

.subckt rx_pad pad core vcc vss

xdup    vcc   pad   vss        diodevdd_2kv              ; to vcc, about 24 fF reverse biased by 0.6 V
xddn    vcc   pad   vss        diodevss_2kv              ; to vss, about 22 fF at 1.9 V
xcpad   pad   vss              cparasitic c=147f         ; bond pad, tops the total up to 200 fF
xrlink  pad   core  vss        rsil w=20u l=2u           ; 1.1 ohm link from pad to core

.ends rx_pad
