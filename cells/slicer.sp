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
* The pair stays linear well past the 273 mV reached by pedestal plus full DAC.
* One tail under two emitter resistors keeps the tail's noise in common mode.
* The loads sit up to 0.51 V below vcc at the extreme codes, which leaves the
* master clock pair at most 0.36 V of forward Vbc at slow_cold.
xrlpren   vcc   pren  vss        rppd w=2u l=2.8u               ; 400 ohm, gain 1.0, settles within the half period
xrlprep   vcc   prep  vss        rppd w=2u l=2.8u               ; 400 ohm
xqpre1    pren  inp   pe1   vss  npn13G2 Nx=1                   ; smallest input load on the CTLE
xqpre2    prep  inn   pe2   vss  npn13G2 Nx=1                   ; smallest input load on the CTLE
xrdeg1    pe1   ptail vss        rsil w=1u l=42.75u             ; 305 ohm, Gm 2.5 mS with xrdeg2
xrdeg2    pe2   ptail vss        rsil w=1u l=42.75u             ; 305 ohm
xqptail   ptail vbt   pte   vss  npn13G2 Nx=2                   ; 2 units, 1 mA
xrptail   pte   vss   vss        rsil w=2u l=30.8u              ; 2-unit tail resistor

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
xmpupon   bup   upbar    vbt vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     ; large gate area for low flicker noise
xmnupoff  bup   upbar    vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; holds the base at vss
xcbup     bup   vss              cap_cmim w=8u l=8u             ; 100 fF, filters the pass device's noise
xqpedup   cup   bup   eup   vss  npn13G2 Nx=1                   ; half unit
xrpedup   eup   vss   vss        rsil w=1u l=61.6u              ; two unit resistors, 0.25 mA
xqcasup   prep  pcas  cup   vss  npn13G2 Nx=1                   ; 0.25 mA, Vce 1.3 V

xmpdninv  dnbar ped_down vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmndninv  dnbar ped_down vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpdnon   bdn   dnbar    vbt vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     ; large gate area for low flicker noise
xmndnoff  bdn   dnbar    vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; holds the base at vss
xcbdn     bdn   vss              cap_cmim w=8u l=8u             ; 100 fF, filters the pass device's noise
xqpeddn   cdn   bdn   edn   vss  npn13G2 Nx=1                   ; half unit
xrpeddn   edn   vss   vss        rsil w=1u l=61.6u              ; two unit resistors, 0.25 mA
xqcasdn   pren  pcas  cdn   vss  npn13G2 Nx=1                   ; 0.25 mA, Vce 1.3 V

* ------------------------------------------------------------------------------
* Master latch, transparent while clkp is low
* ------------------------------------------------------------------------------
* The data pair heats on the side of the recent inputs, with a thermal time
* constant near 5 ns, and the resulting Vbe shift favours the majority
* decision. Nx=4 would halve that shift, but its base and Miller capacitance
* kept the preamp output far from settled at the sampling edge at slow_cold.
* Nx=2 is used, and the preamp gain of 1.0 divides the shift at the input.
*
* The neutralising devices are held off with base and emitter at the same
* DC level, so that their Cbc across to the opposite output cancels the
* Miller charge of the data pair. Without them the master's swing kicked the
* preamp by up to 30 mV.
*
* Each emitter reaches its base through about 1 kohm instead of a wire. No
* current flows in it, so the device is unchanged. With a direct tie, Newton
* starts the junction at its critical voltage with nothing in the loop to
* absorb the step, and the first iteration gives NaN. One such device alone
* fails this way, and converges in 8 iterations with 30 ohm or more.
xrlmp     vcc   mp    vss        rppd w=4u l=1.71u              ; 128 ohm x 2 mA = 250 mV
xrlmn     vcc   mn    vss        rppd w=4u l=1.71u              ; 128 ohm
xqmdat1   mn    prep  mdat  vss  npn13G2 Nx=2                   ; half the input capacitance of Nx=4, so the preamp settles
xqmdat2   mp    pren  mdat  vss  npn13G2 Nx=2                   ; half the input capacitance of Nx=4
xqmneu1   mp    prep  neu1  vss  npn13G2 Nx=2                   ; matches the Cbc of xqmdat1
xqmneu2   mn    pren  neu2  vss  npn13G2 Nx=2                   ; matches the Cbc of xqmdat2
xrneu1    neu1  prep  vss        rppd w=0.5u l=2u               ; emitter tie
xrneu2    neu2  pren  vss        rppd w=0.5u l=2u               ; emitter tie
xqmhold1  mn    mp    mhold vss  npn13G2 Nx=2                   ; 1 mA per Nx, low emitter resistance for regeneration
xqmhold2  mp    mn    mhold vss  npn13G2 Nx=2                   ; 1 mA per Nx
xqmclk1   mdat  clkn  mtail vss  npn13G2 Nx=2                   ; 2 mA
xqmclk2   mhold clkp  mtail vss  npn13G2 Nx=2                   ; 2 mA
xqmtail   mtail vbt   mte   vss  npn13G2 Nx=4                   ; 4 units, resolves small inputs within 60 ps at slow
xrmtail   mte   vss   vss        rsil w=4u l=30.8u              ; 4-unit tail resistor

* ------------------------------------------------------------------------------
* Slave latch, transparent while clkp is high
* ------------------------------------------------------------------------------
xrlsp     vcc   outp  vss        rppd w=3u l=1.71u              ; 170 ohm x 1.47 mA = 250 mV
xrlsn     vcc   outn  vss        rppd w=3u l=1.71u              ; 170 ohm
xqsdat1   outn  mp    sdat  vss  npn13G2 Nx=1                   ; least load on mp and mn
xqsdat2   outp  mn    sdat  vss  npn13G2 Nx=1                   ; least load on mp and mn
xqshold1  outn  outp  shold vss  npn13G2 Nx=1                   ; 1.47 mA
xqshold2  outp  outn  shold vss  npn13G2 Nx=1                   ; 1.47 mA
xqsclk1   sdat  clkp  stail vss  npn13G2 Nx=2                   ; 1.47 mA
xqsclk2   shold clkn  stail vss  npn13G2 Nx=2                   ; 1.47 mA
xqstail   stail vbt   ste   vss  npn13G2 Nx=3                   ; 3 units drive 20 fF of wire and the decoder
xrstail   ste   vss   vss        rsil w=3u l=30.8u              ; 3-unit tail resistor

.ends slicer
