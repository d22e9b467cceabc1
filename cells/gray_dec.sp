* ==============================================================================
* gray_dec.sp    thermometer to Gray decoder, MSB and LSB at L1
* ==============================================================================
* Both outputs come from the same Gilbert cell over the t2 followers. In the
* MSB cell both upper pairs steer t1 the same way, so t2 only moves the current
* from one pair to the other and MSB sees the delay and load of the LSB path.

.subckt gray_dec t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcc vss

* ------------------------------------------------------------------------------
* t2 followers to L2
* ------------------------------------------------------------------------------
xqfolp    vcc   t2p   f2p   vss  npn13G2 Nx=1                   ; 0.25 mA
xqfoln    vcc   t2n   f2n   vss  npn13G2 Nx=1                   ; 0.25 mA
xrfolcp   f2p   cfp   vss        rppd w=1u l=3.6u               ; 1 kohm, keeps Vce of the sink under 1.6 V at fast
xqfolsp   cfp   vbt   fep   vss  npn13G2 Nx=1                   ; half unit, 0.25 mA into four bases
xrfolsp   fep   vss   vss        rsil w=1u l=61.6u              ; two unit resistors
xrfolcn   f2n   cfn   vss        rppd w=1u l=3.6u               ; 1 kohm
xqfolsn   cfn   vbt   fen   vss  npn13G2 Nx=1                   ; half unit
xrfolsn   fen   vss   vss        rsil w=1u l=61.6u              ; two unit resistors

* ------------------------------------------------------------------------------
* LSB = t0 xor t2
* ------------------------------------------------------------------------------
xrllp     vcc   lsbp  vss        rppd w=3u l=1.71u              ; 170 ohm x 1.47 mA = 250 mV
xrlln     vcc   lsbn  vss        rppd w=3u l=1.71u              ; 170 ohm
xqxup1    lsbp  t0p   xa    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqxup2    lsbn  t0n   xa    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqxup3    lsbn  t0p   xb    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqxup4    lsbp  t0n   xb    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqxlo1    xa    f2p   xtail vss  npn13G2 Nx=2                   ; 1.47 mA at 0.74 mA per Nx
xqxlo2    xb    f2n   xtail vss  npn13G2 Nx=2                   ; 1.47 mA at 0.74 mA per Nx
xqxtail   xtail vbt   xte   vss  npn13G2 Nx=3                   ; 3 units, 1.47 mA, at least 1.2 mA for the settling time
xrxtail   xte   vss   vss        rsil w=3u l=30.8u              ; 3-unit tail resistor

* ------------------------------------------------------------------------------
* MSB = t1, delay-matched
* ------------------------------------------------------------------------------
xrlmp     vcc   msbp  vss        rppd w=3u l=1.71u              ; 170 ohm x 1.47 mA = 250 mV
xrlmn     vcc   msbn  vss        rppd w=3u l=1.71u              ; 170 ohm
xqyup1    msbn  t1p   ya    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqyup2    msbp  t1n   ya    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqyup3    msbn  t1p   yb    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqyup4    msbp  t1n   yb    vss  npn13G2 Nx=1                   ; up to 1.47 mA, least load on the inputs
xqylo1    ya    f2p   ytail vss  npn13G2 Nx=2                   ; 1.47 mA at 0.74 mA per Nx
xqylo2    yb    f2n   ytail vss  npn13G2 Nx=2                   ; 1.47 mA at 0.74 mA per Nx
xqytail   ytail vbt   yte   vss  npn13G2 Nx=3                   ; 3 units, as the LSB cell
xrytail   yte   vss   vss        rsil w=3u l=30.8u              ; 3-unit tail resistor

.ends gray_dec
