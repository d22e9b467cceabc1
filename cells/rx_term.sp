* ==============================================================================
* rx_term.sp    100 ohm differential termination with common-mode hold
* ==============================================================================
* An npn follower cannot put its emitter within 0.6 V of vcc, because its base
* would sit above the rail. The centre tap is therefore pulled up by an rppd
* and down by one tail unit, which sets it 0.6 V below vcc and lets it follow
* vcc. Its DC source resistance is 1.2 kohm, so the transmitter common mode
* must equal vcm and no DC current flows in the legs.

.subckt rx_term inp inn vcm vbt vcc vss

* ------------------------------------------------------------------------------
* Termination legs
* ------------------------------------------------------------------------------
xrtp    inp   vcm   vss        rppd w=10u l=1.67u        ; 50.4 ohm, a quarter of the area at the pad node
xrtn    inn   vcm   vss        rppd w=10u l=1.67u        ; 50.4 ohm

* ------------------------------------------------------------------------------
* Centre tap
* ------------------------------------------------------------------------------
xrup    vcc   vcm   vss        rppd w=1u l=4.3u          ; 1.17 kohm, 0.6 V at one unit
xrsinkc vcm   csink vss        rppd w=1u l=4.3u          ; 1.17 kohm, keeps Vce of the sink under 1.6 V at fast
xqsink  csink vbt   esink vss  npn13G2 Nx=1              ; one unit, 0.49 mA
xrsink  esink vss   vss        rsil w=1u l=30.8u
xcvcm   vcm   vss              cap_cmim w=50u l=50u      ; 3.8 pF, holds the tap for common-mode steps
xcvcm2  vcm   vcc              cap_cmim w=50u l=50u      ; 3.8 pF, same to vcc so the tap follows supply steps

.ends rx_term
