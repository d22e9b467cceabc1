* ==============================================================================
* bias.sp    tail bias line from the reference current
* ==============================================================================
* One npn13G2 with 250 ohm of rsil under it carries the unit current of 0.5 mA.
* Every tail in the lane copies it as Nx=k with 250/k ohm, so vbt sets k x 0.5 mA.

.subckt bias iref vbt vcc vss

* reference leg
* The diode takes one Vbe off the reference collector, which would otherwise
* sit two Vbe over vbt and hold about 1.75 V from collector to emitter.
xqdrop  iref  iref  cref  vss  npn13G2 Nx=2             ; same density as the helper, so cref stays near vbt
xqref   cref  vbt   eref  vss  npn13G2 Nx=1             ; unit device, 0.5 mA
xreref  eref  vss   vss        rsil w=1u l=30.8u       ; 250 ohm, 0.125 V of degeneration

* beta helper: hundreds of tail bases hang on vbt
xqhelp  chelp iref  vbt   vss  npn13G2 Nx=2
xrchelp vcc   chelp vss        rppd w=1u l=1.67u       ; 500 ohm, keeps the helper under 1.6 V at fast and out of saturation at slow_cold
xrhelp  vbt   vss   vss        rppd w=1u l=8u          ; about 2 kohm, keeps the helper on at light load
xcvbt   vbt   vss              cap_cmim w=20u l=20u    ; 0.6 pF, quiet line

.ends bias
