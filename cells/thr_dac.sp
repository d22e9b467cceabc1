* ==============================================================================
* thr_dac.sp    6-bit threshold current DAC into the preamp loads
* ==============================================================================
* The code is two's complement. Inverting code5 turns it into offset binary, and
* every bit steers its current to ip or in, so ip + in stays constant. One extra
* LSB always flows in in, which cancels the half-LSB offset of the steering and
* gives ip - in = 2 x code x Ilsb exactly.

.subckt thr_dac code5 code4 code3 code2 code1 code0 ip in vbt vcc vdd vss

* ------------------------------------------------------------------------------
* Cascode base, about 0.71 vcc
* ------------------------------------------------------------------------------
* Puts the NMOS drains near 0.95 V and the cascode Vce near 1.4 V.
xrcastop  vcc   vcas  vss        rppd w=0.5u l=27u              ; 14 kohm
xrcasbot  vcas  vss   vss        rppd w=0.5u l=66u              ; 34 kohm, 52 uA in the divider
xccas     vcas  vss              cap_cmim w=10u l=10u           ; 150 fF, holds vcas against switching

* ------------------------------------------------------------------------------
* Output cascodes
* ------------------------------------------------------------------------------
xqcasp    ip    vcas  sump  vss  npn13G2 Nx=1                   ; at most 0.32 mA
xqcasn    in    vcas  sumn  vss  npn13G2 Nx=1                   ; at most 0.32 mA

* ------------------------------------------------------------------------------
* Reference from vbt
* ------------------------------------------------------------------------------
* The LSB current follows the rsil sheet resistance as the preamp Gm does, so
* the LSB in mV tracks better than either.
xqref     dref  vbt   eref  vss  npn13G2 Nx=1                   ; unit device at 0.15 mA
xreref    eref  vss   vss        rsil w=1u l=116.2u             ; about four unit resistors, 835 ohm, trims the LSB to 5 mV
xmpref    dref  dref  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=1 m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; wide for a low Vsg, keeps xqref out of saturation
xmpmir    nref  dref  vdd   vdd  sg13_lv_pmos w=10u l=0.5u ng=1 m=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u   ; 1:1 into the NMOS diode
xmnref    nref  nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=29 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; 29 units, sets the LSB at 5 mV

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
xmpinv5   cbar5 code5 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv5   cbar5 code5 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpinv4   cbar4 code4 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv4   cbar4 code4 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpinv3   cbar3 code3 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv3   cbar3 code3 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpinv2   cbar2 code2 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv2   cbar2 code2 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpinv1   cbar1 code1 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv1   cbar1 code1 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter
xmpinv0   cbar0 code0 vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u  ; static, minimum inverter
xmninv0   cbar0 code0 vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u  ; static, minimum inverter

* ------------------------------------------------------------------------------
* Binary sinks and steering switches
* ------------------------------------------------------------------------------
* The sign bit is steered the other way round (code5 low sends 32 LSB to ip).
xmsink5   tail5 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; 32 LSB
xmswp5    sump  cbar5 tail5 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current
xmswn5    sumn  code5 tail5 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current

xmsink4   tail4 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; 16 LSB
xmswp4    sump  code4 tail4 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current
xmswn4    sumn  cbar4 tail4 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current

xmsink3   tail3 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 8 LSB
xmswp3    sump  code3 tail3 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current
xmswn3    sumn  cbar3 tail3 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; scaled with the bit current

xmsink2   tail2 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 4 LSB
xmswp2    sump  code2 tail2 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch
xmswn2    sumn  cbar2 tail2 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch

xmsink1   tail1 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 2 LSB
xmswp1    sump  code1 tail1 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch
xmswn1    sumn  cbar1 tail1 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch

xmsink0   tail0 nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 1 LSB
xmswp0    sump  code0 tail0 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch
xmswn0    sumn  cbar0 tail0 vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; minimum steering switch

* half-LSB offset cancel
xmfix     tailx nref  vss   vss  sg13_lv_nmos w=1u l=1u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; 1 LSB, always in in
xmswx     sumn  vdd   tailx vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; matches the bit-0 drain voltage

.ends thr_dac
