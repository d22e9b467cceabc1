* ==============================================================================
* clk_buf.sp    L2 to L1 CML buffer for the 1 GHz clock
* ==============================================================================
* The divider outputs sit at L2, one Vbe below the level that cml2cmos
* expects, so the 1 GHz clock passes one current-switching stage first.
* An L2 input under a collector at vcc would hold about 1.8 V from collector
* to emitter, so the pair is cascoded with bases on vcc.

.subckt clk_buf inp inn outp outn vbt vcc vss
xqp     cn    inp   et    vss  npn13G2 Nx=1              ; 1 unit, input at L2
xqn     cp    inn   et    vss  npn13G2 Nx=1              ; 1 unit
xqcp    outn  vcc   cn    vss  npn13G2 Nx=1              ; cascode, holds cn one Vbe under vcc
xqcn    outp  vcc   cp    vss  npn13G2 Nx=1              ; cascode
xqt     et    vbt   er    vss  npn13G2 Nx=1              ; 1-unit tail, 0.49 mA
xrt     er    vss   vss        rsil w=1u l=30.8u         ; 1-unit emitter resistor
xrp     vcc   outp  vss        rppd w=1u l=1.72u         ; 513 ohm, 250 mV at 0.49 mA, output at L1
xrn     vcc   outn  vss        rppd w=1u l=1.72u         ; 513 ohm
.ends clk_buf
