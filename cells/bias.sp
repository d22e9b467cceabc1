* ==============================================================================
* bias.sp    tail bias line from the reference current
* ==============================================================================
* One npn13G2 with 250 ohm of rsil under it carries the unit current of 0.5 mA.
* Every tail in the lane copies it as Nx=k with 250/k ohm, so vbt sets k x 0.5 mA.

.subckt bias iref vbt vcc vss

* reference leg
xqref   iref  vbt   eref  vss  npn13G2 Nx=1             ; unit device, 0.5 mA
xreref  eref  vss   vss        rsil w=1u l=30.8u       ; 250 ohm, 0.125 V of degeneration

* beta helper: hundreds of tail bases hang on vbt
xqhelp  vcc   iref  vbt   vss  npn13G2 Nx=2
xrhelp  vbt   vss   vss        rppd w=1u l=8u          ; about 2 kohm, keeps the helper on at light load
xcvbt   vbt   vss              cap_cmim w=20u l=20u    ; 0.6 pF, quiet line

.ends bias
