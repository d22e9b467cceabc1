* ==============================================================================
* slicer.sp    preamp, threshold injection and ECL master-slave flip-flop
* ==============================================================================
* The DAC and the pedestal pull current out of the preamp loads. A current
* taken from prep raises the threshold by that current over the preamp Gm.

.subckt slicer inp inn clkp clkn outp outn code5 code4 code3 code2 code1 code0
+ ped_up ped_down vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Split tails keep the degeneration out of the tail headroom. The pair stays
* linear well past the 240 mV reached by pedestal plus full DAC.
*
* The degeneration sets the pedestal at 113 mV at DC, 4 % under 118 mV. At
* 8 GHz the outer thresholds sit further out than at DC, because the master
* data pair is heated on the side of the recent decisions. With 118 mV at DC
* an input of 126 mV read low after a run of low decisions.
xrlpren   vcc   pren  vss        rppd w=2u l=2.06u              ; 300 ohm, gain 0.8, at most 0.44 V below vcc
xrlprep   vcc   prep  vss        rppd w=2u l=2.06u              ; 300 ohm
xqpre1    pren  inp   pe1   vss  npn13G2 Nx=1                   ; smallest input load on the CTLE
xqpre2    prep  inn   pe2   vss  npn13G2 Nx=1                   ; smallest input load on the CTLE
xrdegen   pe1   pe2   vss        rsil w=1u l=85.5u              ; 610 ohm, Gm 2.2 mS, see above
xqpret1   pe1   vbt   pt1   vss  npn13G2 Nx=1                   ; 1 unit a side, full steer near 0.45 V
xrpret1   pt1   vss   vss        rsil w=1u l=30.8u              ; unit tail resistor
xqpret2   pe2   vbt   pt2   vss  npn13G2 Nx=1                   ; 1 unit a side
xrpret2   pt2   vss   vss        rsil w=1u l=30.8u              ; unit tail resistor

* ------------------------------------------------------------------------------
* Threshold DAC
* ------------------------------------------------------------------------------
xdac      code5 code4 code3 code2 code1 code0 prep pren vbt vcc vdd vss thr_dac

* ------------------------------------------------------------------------------
* Pedestal
* ------------------------------------------------------------------------------
* Each pedestal source is switched at its base, between vbt and vss, so that
* no switch resistance sits in its emitter and the current stays a fixed
* fraction of the unit. The cascodes keep Vce of both devices under 1.6 V.
xrpcastop vcc   pcas  vss        rppd w=0.5u l=27u              ; 14 kohm
xrpcasbot pcas  vss   vss        rppd w=0.5u l=66u              ; 34 kohm, pcas at 0.71 vcc for 52 uA
xcpcas    pcas  vss              cap_cmim w=10u l=10u           ; 150 fF, holds pcas against load steps

xmpupinv  upbar ped_up   vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmnupinv  upbar ped_up   vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpupon   bup   upbar    vbt vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; passes vbt, under 1 mV at 1 uA of base current
xmnupoff  bup   upbar    vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; holds the base at vss
xqpedup   cup   bup   eup   vss  npn13G2 Nx=1                   ; half unit
xrpedup   eup   vss   vss        rsil w=1u l=61.6u              ; two unit resistors, 0.25 mA
xqcasup   prep  pcas  cup   vss  npn13G2 Nx=1                   ; 0.25 mA, Vce 1.3 V

xmpdninv  dnbar ped_down vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmndninv  dnbar ped_down vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpdnon   bdn   dnbar    vbt vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u        ; passes vbt
xmndnoff  bdn   dnbar    vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; holds the base at vss
xqpeddn   cdn   bdn   edn   vss  npn13G2 Nx=1                   ; half unit
xrpeddn   edn   vss   vss        rsil w=1u l=61.6u              ; two unit resistors, 0.25 mA
xqcasdn   pren  pcas  cdn   vss  npn13G2 Nx=1                   ; 0.25 mA, Vce 1.3 V

* ------------------------------------------------------------------------------
* Master latch, transparent while clkp is low
* ------------------------------------------------------------------------------
* The data pair heats on the side of the recent decisions, with a thermal time
* constant near 5 ns, and the resulting Vbe shift favours the majority
* decision. Four times the minimum device cuts that shift by about 3.5.
xrlmp     vcc   mp    vss        rppd w=3u l=1.71u              ; 170 ohm x 1.47 mA = 250 mV
xrlmn     vcc   mn    vss        rppd w=3u l=1.71u              ; 170 ohm
xqmdat1   mn    prep  mdat  vss  npn13G2 Nx=4                   ; low thermal resistance, see above
xqmdat2   mp    pren  mdat  vss  npn13G2 Nx=4                   ; low thermal resistance
xqmhold1  mn    mp    mhold vss  npn13G2 Nx=1                   ; least load on mp and mn
xqmhold2  mp    mn    mhold vss  npn13G2 Nx=1                   ; least load on mp and mn
xqmclk1   mdat  clkn  mtail vss  npn13G2 Nx=2                   ; 1.47 mA
xqmclk2   mhold clkp  mtail vss  npn13G2 Nx=2                   ; 1.47 mA
xqmtail   mtail vbt   mte   vss  npn13G2 Nx=3                   ; 3 units, leaves the last decision within one half period
xrmtail   mte   vss   vss        rsil w=3u l=30.8u              ; 3-unit tail resistor

* ------------------------------------------------------------------------------
* Slave latch, transparent while clkp is high
* ------------------------------------------------------------------------------
xrlsp     vcc   outp  vss        rppd w=2u l=1.71u              ; 255 ohm x 0.98 mA = 250 mV
xrlsn     vcc   outn  vss        rppd w=2u l=1.71u              ; 255 ohm
xqsdat1   outn  mp    sdat  vss  npn13G2 Nx=1                   ; 0.98 mA
xqsdat2   outp  mn    sdat  vss  npn13G2 Nx=1                   ; 0.98 mA
xqshold1  outn  outp  shold vss  npn13G2 Nx=1                   ; 0.98 mA
xqshold2  outp  outn  shold vss  npn13G2 Nx=1                   ; 0.98 mA
xqsclk1   sdat  clkp  stail vss  npn13G2 Nx=1                   ; 0.98 mA
xqsclk2   shold clkn  stail vss  npn13G2 Nx=1                   ; 0.98 mA
xqstail   stail vbt   ste   vss  npn13G2 Nx=2                   ; 2 units drive 20 fF of wire and the decoder
xrstail   ste   vss   vss        rsil w=2u l=30.8u              ; 2-unit tail resistor

.ends slicer
