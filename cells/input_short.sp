* ==============================================================================
* input_short.sp    input short switch for the offset trim
* ==============================================================================
* The CTLE input sits at 1.77 to 2.03 V, so the switch is a thick-oxide PMOS
* with its well on vcc, driven from 0 V (on) to vcc (off). An lv NMOS would
* neither turn on from a 1.2 V gate nor stand the input voltage when off.
* From benches/input_short.sp at fast, tt, slow_cold and slow: on resistance
* 0.58 to 1.39 kohm, and 3.2 to 3.4 fF at each pad node when off, drain and
* well junctions included. The far end must be idle while the switch is on,
* because the switch is no short against the 25 ohm source of the termination.

.subckt input_short inp inn mute vcc vss

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
xmsw    inp   gate  inn   vcc  sg13_hv_pmos w=12u l=0.4u ng=2 ad=1.8p as=3.6p pd=12.6u ps=25.2u  ; 3.3 fF off against the 200 fF of pad and ESD

* ------------------------------------------------------------------------------
* Gate level shift
* ------------------------------------------------------------------------------
xmpd    gate  mute  vss   vss  sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; pulls the gate to 0.09 to 0.24 V from a 1.2 V mute
xrpu    vcc   gate  vss        rhigh w=1u l=36u          ; about 50 kohm, 50 uA only while trimming

.ends input_short
