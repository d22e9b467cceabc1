clock path, divider chain and two-level demux at 8 GHz
* ==============================================================================
* clock_demux.sp    clock path, dividers and demux4 timing and mapping
* ==============================================================================

.include cells/bias.sp
.include cells/clk_in.sp
.include cells/clk_tree.sp
.include cells/div2.sp
.include cells/demux2.sp
.include assemblies/demux4.sp

* clock edge at the slicer clock pin after the source edge, from this bench
.param tck=18.5p

* ------------------------------------------------------------------------------
* Supplies and bias, one vcc source per cell for its current
* ------------------------------------------------------------------------------
vcc     vcc       0  {vcc}
vccin   vcc_in    0  {vcc}
vcctree vcc_tree  0  {vcc}
vccdiv1 vcc_div1  0  {vcc}
vccdiv2 vcc_div2  0  {vcc}
vccdiv3 vcc_div3  0  {vcc}
vccd0   vcc_d0    0  {vcc}
vccd1   vcc_d1    0  {vcc}
vccd2   vcc_d2    0  {vcc}
vccd3   vcc_d3    0  {vcc}
vccload vcc_load  0  {vcc}

iref    vcc   iref  500u
xbias   iref  vbt   vcc   0  bias

* ------------------------------------------------------------------------------
* 8 GHz source, 0.4 Vpp a side open circuit behind 50 ohm
* ------------------------------------------------------------------------------
vckp    sckp  0  pulse(1.0 1.4 10p 20p 20p 42.5p 125p)
vckn    sckn  0  pulse(1.4 1.0 10p 20p 20p 42.5p 125p)
rckp    sckp  ckp   50
rckn    sckn  ckn   50
xpadp   ckp   0     cparasitic c=6f
xpadn   ckn   0     cparasitic c=6f

* ------------------------------------------------------------------------------
* Clock input and tree
* ------------------------------------------------------------------------------
xclkin  ckp ckn kp kn vbt vcc_in 0  clk_in
xwkp    kp    0     cparasitic c=20f
xwkn    kn    0     cparasitic c=20f

xtree   kp kn c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n dp dn vbt vcc_tree 0  clk_tree

* slicer clock loads, 200 um and two latch clock pairs each
xwc0p   c0p   0     cparasitic c=40f
xwc0n   c0n   0     cparasitic c=40f
xs0ap   vcc_load c0p s0a  0  npn13G2 Nx=1
xs0an   vcc_load c0n s0a  0  npn13G2 Nx=1
xs0at   s0a  vbt  s0ar  0  npn13G2 Nx=1
xs0ar   s0ar 0  0  rsil w=1u l=30.8u
xs0bp   vcc_load c0p s0b  0  npn13G2 Nx=1
xs0bn   vcc_load c0n s0b  0  npn13G2 Nx=1
xs0bt   s0b  vbt  s0br  0  npn13G2 Nx=1
xs0br   s0br 0  0  rsil w=1u l=30.8u

xwc1p   c1p   0     cparasitic c=40f
xwc1n   c1n   0     cparasitic c=40f
xs1ap   vcc_load c1p s1a  0  npn13G2 Nx=1
xs1an   vcc_load c1n s1a  0  npn13G2 Nx=1
xs1at   s1a  vbt  s1ar  0  npn13G2 Nx=1
xs1ar   s1ar 0  0  rsil w=1u l=30.8u
xs1bp   vcc_load c1p s1b  0  npn13G2 Nx=1
xs1bn   vcc_load c1n s1b  0  npn13G2 Nx=1
xs1bt   s1b  vbt  s1br  0  npn13G2 Nx=1
xs1br   s1br 0  0  rsil w=1u l=30.8u

xwc2p   c2p   0     cparasitic c=40f
xwc2n   c2n   0     cparasitic c=40f
xs2ap   vcc_load c2p s2a  0  npn13G2 Nx=1
xs2an   vcc_load c2n s2a  0  npn13G2 Nx=1
xs2at   s2a  vbt  s2ar  0  npn13G2 Nx=1
xs2ar   s2ar 0  0  rsil w=1u l=30.8u
xs2bp   vcc_load c2p s2b  0  npn13G2 Nx=1
xs2bn   vcc_load c2n s2b  0  npn13G2 Nx=1
xs2bt   s2b  vbt  s2br  0  npn13G2 Nx=1
xs2br   s2br 0  0  rsil w=1u l=30.8u

xwc3p   c3p   0     cparasitic c=40f
xwc3n   c3n   0     cparasitic c=40f
xs3ap   vcc_load c3p s3a  0  npn13G2 Nx=1
xs3an   vcc_load c3n s3a  0  npn13G2 Nx=1
xs3at   s3a  vbt  s3ar  0  npn13G2 Nx=1
xs3ar   s3ar 0  0  rsil w=1u l=30.8u
xs3bp   vcc_load c3p s3b  0  npn13G2 Nx=1
xs3bn   vcc_load c3n s3b  0  npn13G2 Nx=1
xs3bt   s3b  vbt  s3br  0  npn13G2 Nx=1
xs3br   s3br 0  0  rsil w=1u l=30.8u

xwc4p   c4p   0     cparasitic c=40f
xwc4n   c4n   0     cparasitic c=40f
xs4ap   vcc_load c4p s4a  0  npn13G2 Nx=1
xs4an   vcc_load c4n s4a  0  npn13G2 Nx=1
xs4at   s4a  vbt  s4ar  0  npn13G2 Nx=1
xs4ar   s4ar 0  0  rsil w=1u l=30.8u
xs4bp   vcc_load c4p s4b  0  npn13G2 Nx=1
xs4bn   vcc_load c4n s4b  0  npn13G2 Nx=1
xs4bt   s4b  vbt  s4br  0  npn13G2 Nx=1
xs4br   s4br 0  0  rsil w=1u l=30.8u

xwc5p   c5p   0     cparasitic c=40f
xwc5n   c5n   0     cparasitic c=40f
xs5ap   vcc_load c5p s5a  0  npn13G2 Nx=1
xs5an   vcc_load c5n s5a  0  npn13G2 Nx=1
xs5at   s5a  vbt  s5ar  0  npn13G2 Nx=1
xs5ar   s5ar 0  0  rsil w=1u l=30.8u
xs5bp   vcc_load c5p s5b  0  npn13G2 Nx=1
xs5bn   vcc_load c5n s5b  0  npn13G2 Nx=1
xs5bt   s5b  vbt  s5br  0  npn13G2 Nx=1
xs5br   s5br 0  0  rsil w=1u l=30.8u

* ------------------------------------------------------------------------------
* Divider chain: 4 GHz, 2 GHz, 1 GHz
* ------------------------------------------------------------------------------
xwdp    dp    0     cparasitic c=40f
xwdn    dn    0     cparasitic c=40f
xdiv1   dp dn i1p i1n q1p q1n vbt vcc_div1 0  div2 units=2

* 4 GHz to the demux banks, 200 um
xwi1p   i1p   0     cparasitic c=40f
xwi1n   i1n   0     cparasitic c=40f
xwq1p   q1p   0     cparasitic c=40f
xwq1n   q1n   0     cparasitic c=40f
xdiv2   i1p i1n i2p i2n q2p q2n vbt vcc_div2 0  div2 units=1

* 2 GHz to the demux banks, 200 um
xwi2p   i2p   0     cparasitic c=40f
xwi2n   i2n   0     cparasitic c=40f
xwq2p   q2p   0     cparasitic c=40f
xwq2n   q2n   0     cparasitic c=40f
xdiv3   i2p i2n i3p i3n q3p q3n vbt vcc_div3 0  div2 units=1

* 1 GHz to its cml2cmos, 300 um
xwi3p   i3p   0     cparasitic c=60f
xwi3n   i3n   0     cparasitic c=60f
xfi3p   vcc_load i3p fi3p  0  npn13G2 Nx=1
xti3p   fi3p vbt  ri3p  0  npn13G2 Nx=1
xri3p   ri3p 0  0  rsil w=1u l=30.8u
xfi3n   vcc_load i3n fi3n  0  npn13G2 Nx=1
xti3n   fi3n vbt  ri3n  0  npn13G2 Nx=1
xri3n   ri3n 0  0  rsil w=1u l=30.8u

* ------------------------------------------------------------------------------
* Decoder streams: L1 behind 250 ohm, 45 ps after the slicer clock edge
* ------------------------------------------------------------------------------
* Symbol n is sampled by its slicer at 20 ps + 62.5 ps x n + tck. MSB and LSB
* are PRBS7 from two seeds, split into even (phase 0) and odd (phase 1) symbols.
vm0p   sm0p  0  pwl(
+ 0 {vcc-0.25}  430p {vcc-0.25} 450p {vcc}  555p {vcc} 575p {vcc-0.25}  805p {vcc-0.25} 825p {vcc}
+ 930p {vcc} 950p {vcc-0.25}  1180p {vcc-0.25} 1200p {vcc}  1430p {vcc} 1450p {vcc-0.25}  1555p {vcc-0.25} 1575p {vcc}
+ 1805p {vcc} 1825p {vcc-0.25}  1930p {vcc-0.25} 1950p {vcc}  2055p {vcc} 2075p {vcc-0.25}  2180p {vcc-0.25} 2200p {vcc}
+ 2430p {vcc} 2450p {vcc-0.25}  2555p {vcc-0.25} 2575p {vcc}  3055p {vcc} 3075p {vcc-0.25}  3180p {vcc-0.25} 3200p {vcc}
+ 3430p {vcc} 3450p {vcc-0.25}  3805p {vcc-0.25} 3825p {vcc}  4055p {vcc} 4075p {vcc-0.25}  4180p {vcc-0.25} 4200p {vcc}
+ 4305p {vcc} 4325p {vcc-0.25}  4555p {vcc-0.25} 4575p {vcc}  4680p {vcc} 4700p {vcc-0.25}  4805p {vcc-0.25} 4825p {vcc}
+ 5180p {vcc} 5200p {vcc-0.25}  5305p {vcc-0.25} 5325p {vcc}  5680p {vcc} 5700p {vcc-0.25}  5930p {vcc-0.25} 5950p {vcc}
+ 6180p {vcc} 6200p {vcc-0.25}  6430p {vcc-0.25} 6450p {vcc}  6555p {vcc} 6575p {vcc-0.25}  6680p {vcc-0.25} 6700p {vcc}
+ 6805p {vcc} 6825p {vcc-0.25}  6930p {vcc-0.25} 6950p {vcc}  7055p {vcc} 7075p {vcc-0.25}  7180p {vcc-0.25} 7200p {vcc}
+ 8055p {vcc} 8075p {vcc-0.25}  8805p {vcc-0.25} 8825p {vcc}  8930p {vcc} 8950p {vcc-0.25}  9555p {vcc-0.25} 9575p {vcc}
+ 9805p {vcc} 9825p {vcc-0.25}
+ ) td={tck}
vm0n   sm0n  0  pwl(
+ 0 {vcc}  430p {vcc} 450p {vcc-0.25}  555p {vcc-0.25} 575p {vcc}  805p {vcc} 825p {vcc-0.25}
+ 930p {vcc-0.25} 950p {vcc}  1180p {vcc} 1200p {vcc-0.25}  1430p {vcc-0.25} 1450p {vcc}  1555p {vcc} 1575p {vcc-0.25}
+ 1805p {vcc-0.25} 1825p {vcc}  1930p {vcc} 1950p {vcc-0.25}  2055p {vcc-0.25} 2075p {vcc}  2180p {vcc} 2200p {vcc-0.25}
+ 2430p {vcc-0.25} 2450p {vcc}  2555p {vcc} 2575p {vcc-0.25}  3055p {vcc-0.25} 3075p {vcc}  3180p {vcc} 3200p {vcc-0.25}
+ 3430p {vcc-0.25} 3450p {vcc}  3805p {vcc} 3825p {vcc-0.25}  4055p {vcc-0.25} 4075p {vcc}  4180p {vcc} 4200p {vcc-0.25}
+ 4305p {vcc-0.25} 4325p {vcc}  4555p {vcc} 4575p {vcc-0.25}  4680p {vcc-0.25} 4700p {vcc}  4805p {vcc} 4825p {vcc-0.25}
+ 5180p {vcc-0.25} 5200p {vcc}  5305p {vcc} 5325p {vcc-0.25}  5680p {vcc-0.25} 5700p {vcc}  5930p {vcc} 5950p {vcc-0.25}
+ 6180p {vcc-0.25} 6200p {vcc}  6430p {vcc} 6450p {vcc-0.25}  6555p {vcc-0.25} 6575p {vcc}  6680p {vcc} 6700p {vcc-0.25}
+ 6805p {vcc-0.25} 6825p {vcc}  6930p {vcc} 6950p {vcc-0.25}  7055p {vcc-0.25} 7075p {vcc}  7180p {vcc} 7200p {vcc-0.25}
+ 8055p {vcc-0.25} 8075p {vcc}  8805p {vcc} 8825p {vcc-0.25}  8930p {vcc-0.25} 8950p {vcc}  9555p {vcc} 9575p {vcc-0.25}
+ 9805p {vcc-0.25} 9825p {vcc}
+ ) td={tck}
rm0p   sm0p  m0p  250
rm0n   sm0n  m0n  250
xwm0p  m0p  0  cparasitic c=30f
xwm0n  m0n  0  cparasitic c=30f

vl0p   sl0p  0  pwl(
+ 0 {vcc-0.25}  180p {vcc-0.25} 200p {vcc}  555p {vcc} 575p {vcc-0.25}  930p {vcc-0.25} 950p {vcc}
+ 1055p {vcc} 1075p {vcc-0.25}  1305p {vcc-0.25} 1325p {vcc}  1430p {vcc} 1450p {vcc-0.25}  1680p {vcc-0.25} 1700p {vcc}
+ 1930p {vcc} 1950p {vcc-0.25}  2055p {vcc-0.25} 2075p {vcc}  2305p {vcc} 2325p {vcc-0.25}  2430p {vcc-0.25} 2450p {vcc}
+ 2555p {vcc} 2575p {vcc-0.25}  2680p {vcc-0.25} 2700p {vcc}  2930p {vcc} 2950p {vcc-0.25}  3055p {vcc-0.25} 3075p {vcc}
+ 3555p {vcc} 3575p {vcc-0.25}  3680p {vcc-0.25} 3700p {vcc}  3930p {vcc} 3950p {vcc-0.25}  4305p {vcc-0.25} 4325p {vcc}
+ 4555p {vcc} 4575p {vcc-0.25}  4680p {vcc-0.25} 4700p {vcc}  4805p {vcc} 4825p {vcc-0.25}  5055p {vcc-0.25} 5075p {vcc}
+ 5180p {vcc} 5200p {vcc-0.25}  5305p {vcc-0.25} 5325p {vcc}  5680p {vcc} 5700p {vcc-0.25}  5805p {vcc-0.25} 5825p {vcc}
+ 6180p {vcc} 6200p {vcc-0.25}  6430p {vcc-0.25} 6450p {vcc}  6680p {vcc} 6700p {vcc-0.25}  6930p {vcc-0.25} 6950p {vcc}
+ 7055p {vcc} 7075p {vcc-0.25}  7180p {vcc-0.25} 7200p {vcc}  7305p {vcc} 7325p {vcc-0.25}  7430p {vcc-0.25} 7450p {vcc}
+ 7555p {vcc} 7575p {vcc-0.25}  7680p {vcc-0.25} 7700p {vcc}  8555p {vcc} 8575p {vcc-0.25}  9305p {vcc-0.25} 9325p {vcc}
+ 9430p {vcc} 9450p {vcc-0.25}
+ ) td={tck}
vl0n   sl0n  0  pwl(
+ 0 {vcc}  180p {vcc} 200p {vcc-0.25}  555p {vcc-0.25} 575p {vcc}  930p {vcc} 950p {vcc-0.25}
+ 1055p {vcc-0.25} 1075p {vcc}  1305p {vcc} 1325p {vcc-0.25}  1430p {vcc-0.25} 1450p {vcc}  1680p {vcc} 1700p {vcc-0.25}
+ 1930p {vcc-0.25} 1950p {vcc}  2055p {vcc} 2075p {vcc-0.25}  2305p {vcc-0.25} 2325p {vcc}  2430p {vcc} 2450p {vcc-0.25}
+ 2555p {vcc-0.25} 2575p {vcc}  2680p {vcc} 2700p {vcc-0.25}  2930p {vcc-0.25} 2950p {vcc}  3055p {vcc} 3075p {vcc-0.25}
+ 3555p {vcc-0.25} 3575p {vcc}  3680p {vcc} 3700p {vcc-0.25}  3930p {vcc-0.25} 3950p {vcc}  4305p {vcc} 4325p {vcc-0.25}
+ 4555p {vcc-0.25} 4575p {vcc}  4680p {vcc} 4700p {vcc-0.25}  4805p {vcc-0.25} 4825p {vcc}  5055p {vcc} 5075p {vcc-0.25}
+ 5180p {vcc-0.25} 5200p {vcc}  5305p {vcc} 5325p {vcc-0.25}  5680p {vcc-0.25} 5700p {vcc}  5805p {vcc} 5825p {vcc-0.25}
+ 6180p {vcc-0.25} 6200p {vcc}  6430p {vcc} 6450p {vcc-0.25}  6680p {vcc-0.25} 6700p {vcc}  6930p {vcc} 6950p {vcc-0.25}
+ 7055p {vcc-0.25} 7075p {vcc}  7180p {vcc} 7200p {vcc-0.25}  7305p {vcc-0.25} 7325p {vcc}  7430p {vcc} 7450p {vcc-0.25}
+ 7555p {vcc-0.25} 7575p {vcc}  7680p {vcc} 7700p {vcc-0.25}  8555p {vcc-0.25} 8575p {vcc}  9305p {vcc} 9325p {vcc-0.25}
+ 9430p {vcc-0.25} 9450p {vcc}
+ ) td={tck}
rl0p   sl0p  l0p  250
rl0n   sl0n  l0n  250
xwl0p  l0p  0  cparasitic c=30f
xwl0n  l0n  0  cparasitic c=30f

vm1p   sm1p  0  pwl(
+ 0 {vcc-0.25}  867.5p {vcc-0.25} 887.5p {vcc}  992.5p {vcc} 1012.5p {vcc-0.25}  1617.5p {vcc-0.25} 1637.5p {vcc}
+ 1867.5p {vcc} 1887.5p {vcc-0.25}  2367.5p {vcc-0.25} 2387.5p {vcc}  2492.5p {vcc} 2512.5p {vcc-0.25}  2617.5p {vcc-0.25} 2637.5p {vcc}
+ 2742.5p {vcc} 2762.5p {vcc-0.25}  3117.5p {vcc-0.25} 3137.5p {vcc}  3617.5p {vcc} 3637.5p {vcc-0.25}  3867.5p {vcc-0.25} 3887.5p {vcc}
+ 3992.5p {vcc} 4012.5p {vcc-0.25}  4367.5p {vcc-0.25} 4387.5p {vcc}  4492.5p {vcc} 4512.5p {vcc-0.25}  4617.5p {vcc-0.25} 4637.5p {vcc}
+ 4867.5p {vcc} 4887.5p {vcc-0.25}  5117.5p {vcc-0.25} 5137.5p {vcc}  5492.5p {vcc} 5512.5p {vcc-0.25}  5617.5p {vcc-0.25} 5637.5p {vcc}
+ 5742.5p {vcc} 5762.5p {vcc-0.25}  5867.5p {vcc-0.25} 5887.5p {vcc}  5992.5p {vcc} 6012.5p {vcc-0.25}  6242.5p {vcc-0.25} 6262.5p {vcc}
+ 6867.5p {vcc} 6887.5p {vcc-0.25}  6992.5p {vcc-0.25} 7012.5p {vcc}  7117.5p {vcc} 7137.5p {vcc-0.25}  7617.5p {vcc-0.25} 7637.5p {vcc}
+ 7992.5p {vcc} 8012.5p {vcc-0.25}  8367.5p {vcc-0.25} 8387.5p {vcc}  8492.5p {vcc} 8512.5p {vcc-0.25}  8742.5p {vcc-0.25} 8762.5p {vcc}
+ 8867.5p {vcc} 8887.5p {vcc-0.25}  9117.5p {vcc-0.25} 9137.5p {vcc}  9367.5p {vcc} 9387.5p {vcc-0.25}  9492.5p {vcc-0.25} 9512.5p {vcc}
+ 9742.5p {vcc} 9762.5p {vcc-0.25}  9867.5p {vcc-0.25} 9887.5p {vcc}  9992.5p {vcc} 10012.5p {vcc-0.25}
+ ) td={tck}
vm1n   sm1n  0  pwl(
+ 0 {vcc}  867.5p {vcc} 887.5p {vcc-0.25}  992.5p {vcc-0.25} 1012.5p {vcc}  1617.5p {vcc} 1637.5p {vcc-0.25}
+ 1867.5p {vcc-0.25} 1887.5p {vcc}  2367.5p {vcc} 2387.5p {vcc-0.25}  2492.5p {vcc-0.25} 2512.5p {vcc}  2617.5p {vcc} 2637.5p {vcc-0.25}
+ 2742.5p {vcc-0.25} 2762.5p {vcc}  3117.5p {vcc} 3137.5p {vcc-0.25}  3617.5p {vcc-0.25} 3637.5p {vcc}  3867.5p {vcc} 3887.5p {vcc-0.25}
+ 3992.5p {vcc-0.25} 4012.5p {vcc}  4367.5p {vcc} 4387.5p {vcc-0.25}  4492.5p {vcc-0.25} 4512.5p {vcc}  4617.5p {vcc} 4637.5p {vcc-0.25}
+ 4867.5p {vcc-0.25} 4887.5p {vcc}  5117.5p {vcc} 5137.5p {vcc-0.25}  5492.5p {vcc-0.25} 5512.5p {vcc}  5617.5p {vcc} 5637.5p {vcc-0.25}
+ 5742.5p {vcc-0.25} 5762.5p {vcc}  5867.5p {vcc} 5887.5p {vcc-0.25}  5992.5p {vcc-0.25} 6012.5p {vcc}  6242.5p {vcc} 6262.5p {vcc-0.25}
+ 6867.5p {vcc-0.25} 6887.5p {vcc}  6992.5p {vcc} 7012.5p {vcc-0.25}  7117.5p {vcc-0.25} 7137.5p {vcc}  7617.5p {vcc} 7637.5p {vcc-0.25}
+ 7992.5p {vcc-0.25} 8012.5p {vcc}  8367.5p {vcc} 8387.5p {vcc-0.25}  8492.5p {vcc-0.25} 8512.5p {vcc}  8742.5p {vcc} 8762.5p {vcc-0.25}
+ 8867.5p {vcc-0.25} 8887.5p {vcc}  9117.5p {vcc} 9137.5p {vcc-0.25}  9367.5p {vcc-0.25} 9387.5p {vcc}  9492.5p {vcc} 9512.5p {vcc-0.25}
+ 9742.5p {vcc-0.25} 9762.5p {vcc}  9867.5p {vcc} 9887.5p {vcc-0.25}  9992.5p {vcc-0.25} 10012.5p {vcc}
+ ) td={tck}
rm1p   sm1p  m1p  250
rm1n   sm1n  m1n  250
xwm1p  m1p  0  cparasitic c=30f
xwm1n  m1n  0  cparasitic c=30f

vl1p   sl1p  0  pwl(
+ 0 {vcc}  617.5p {vcc} 637.5p {vcc-0.25}  1367.5p {vcc-0.25} 1387.5p {vcc}  1492.5p {vcc} 1512.5p {vcc-0.25}
+ 2117.5p {vcc-0.25} 2137.5p {vcc}  2367.5p {vcc} 2387.5p {vcc-0.25}  2867.5p {vcc-0.25} 2887.5p {vcc}  2992.5p {vcc} 3012.5p {vcc-0.25}
+ 3117.5p {vcc-0.25} 3137.5p {vcc}  3242.5p {vcc} 3262.5p {vcc-0.25}  3617.5p {vcc-0.25} 3637.5p {vcc}  4117.5p {vcc} 4137.5p {vcc-0.25}
+ 4367.5p {vcc-0.25} 4387.5p {vcc}  4492.5p {vcc} 4512.5p {vcc-0.25}  4867.5p {vcc-0.25} 4887.5p {vcc}  4992.5p {vcc} 5012.5p {vcc-0.25}
+ 5117.5p {vcc-0.25} 5137.5p {vcc}  5367.5p {vcc} 5387.5p {vcc-0.25}  5617.5p {vcc-0.25} 5637.5p {vcc}  5992.5p {vcc} 6012.5p {vcc-0.25}
+ 6117.5p {vcc-0.25} 6137.5p {vcc}  6242.5p {vcc} 6262.5p {vcc-0.25}  6367.5p {vcc-0.25} 6387.5p {vcc}  6492.5p {vcc} 6512.5p {vcc-0.25}
+ 6742.5p {vcc-0.25} 6762.5p {vcc}  7367.5p {vcc} 7387.5p {vcc-0.25}  7492.5p {vcc-0.25} 7512.5p {vcc}  7617.5p {vcc} 7637.5p {vcc-0.25}
+ 8117.5p {vcc-0.25} 8137.5p {vcc}  8492.5p {vcc} 8512.5p {vcc-0.25}  8867.5p {vcc-0.25} 8887.5p {vcc}  8992.5p {vcc} 9012.5p {vcc-0.25}
+ 9242.5p {vcc-0.25} 9262.5p {vcc}  9367.5p {vcc} 9387.5p {vcc-0.25}  9617.5p {vcc-0.25} 9637.5p {vcc}  9867.5p {vcc} 9887.5p {vcc-0.25}
+ 9992.5p {vcc-0.25} 10012.5p {vcc}
+ ) td={tck}
vl1n   sl1n  0  pwl(
+ 0 {vcc-0.25}  617.5p {vcc-0.25} 637.5p {vcc}  1367.5p {vcc} 1387.5p {vcc-0.25}  1492.5p {vcc-0.25} 1512.5p {vcc}
+ 2117.5p {vcc} 2137.5p {vcc-0.25}  2367.5p {vcc-0.25} 2387.5p {vcc}  2867.5p {vcc} 2887.5p {vcc-0.25}  2992.5p {vcc-0.25} 3012.5p {vcc}
+ 3117.5p {vcc} 3137.5p {vcc-0.25}  3242.5p {vcc-0.25} 3262.5p {vcc}  3617.5p {vcc} 3637.5p {vcc-0.25}  4117.5p {vcc-0.25} 4137.5p {vcc}
+ 4367.5p {vcc} 4387.5p {vcc-0.25}  4492.5p {vcc-0.25} 4512.5p {vcc}  4867.5p {vcc} 4887.5p {vcc-0.25}  4992.5p {vcc-0.25} 5012.5p {vcc}
+ 5117.5p {vcc} 5137.5p {vcc-0.25}  5367.5p {vcc-0.25} 5387.5p {vcc}  5617.5p {vcc} 5637.5p {vcc-0.25}  5992.5p {vcc-0.25} 6012.5p {vcc}
+ 6117.5p {vcc} 6137.5p {vcc-0.25}  6242.5p {vcc-0.25} 6262.5p {vcc}  6367.5p {vcc} 6387.5p {vcc-0.25}  6492.5p {vcc-0.25} 6512.5p {vcc}
+ 6742.5p {vcc} 6762.5p {vcc-0.25}  7367.5p {vcc-0.25} 7387.5p {vcc}  7492.5p {vcc} 7512.5p {vcc-0.25}  7617.5p {vcc-0.25} 7637.5p {vcc}
+ 8117.5p {vcc} 8137.5p {vcc-0.25}  8492.5p {vcc-0.25} 8512.5p {vcc}  8867.5p {vcc} 8887.5p {vcc-0.25}  8992.5p {vcc-0.25} 9012.5p {vcc}
+ 9242.5p {vcc} 9262.5p {vcc-0.25}  9367.5p {vcc-0.25} 9387.5p {vcc}  9617.5p {vcc} 9637.5p {vcc-0.25}  9867.5p {vcc-0.25} 9887.5p {vcc}
+ 9992.5p {vcc} 10012.5p {vcc-0.25}
+ ) td={tck}
rl1p   sl1p  l1p  250
rl1n   sl1n  l1n  250
xwl1p  l1p  0  cparasitic c=30f
xwl1n  l1n  0  cparasitic c=30f

* ------------------------------------------------------------------------------
* demux4 banks (phase 0 MSB, phase 0 LSB, phase 1 MSB, phase 1 LSB)
* ------------------------------------------------------------------------------
* Phase 0 takes I at 4 GHz and Q at 2 GHz, phase 1 takes Q at 4 GHz and I-bar
* at 2 GHz, which gives one rotation for all four banks.
xd0  m0p m0n i1p i1n q2p q2n d0o0p d0o0n d0o1p d0o1n d0o2p d0o2n d0o3p d0o3n vbt vcc_d0 0  demux4
xd1  l0p l0n i1p i1n q2p q2n d1o0p d1o0n d1o1p d1o1n d1o2p d1o2n d1o3p d1o3n vbt vcc_d1 0  demux4
xd2  m1p m1n q1p q1n i2n i2p d2o0p d2o0n d2o1p d2o1n d2o2p d2o2n d2o3p d2o3n vbt vcc_d2 0  demux4
xd3  l1p l1n q1p q1n i2n i2p d3o0p d3o0n d3o1p d3o1n d3o2p d3o2n d3o3p d3o3n vbt vcc_d3 0  demux4

* outputs over 300 um into cml2cmos input followers
xwd0o0p  d0o0p  0  cparasitic c=60f
xfd0o0p   vcc_load d0o0p fd0o0p  0  npn13G2 Nx=1
xtd0o0p   fd0o0p vbt  rd0o0p  0  npn13G2 Nx=1
xrd0o0p   rd0o0p 0  0  rsil w=1u l=30.8u
xwd0o0n  d0o0n  0  cparasitic c=60f
xfd0o0n   vcc_load d0o0n fd0o0n  0  npn13G2 Nx=1
xtd0o0n   fd0o0n vbt  rd0o0n  0  npn13G2 Nx=1
xrd0o0n   rd0o0n 0  0  rsil w=1u l=30.8u
xwd0o1p  d0o1p  0  cparasitic c=60f
xfd0o1p   vcc_load d0o1p fd0o1p  0  npn13G2 Nx=1
xtd0o1p   fd0o1p vbt  rd0o1p  0  npn13G2 Nx=1
xrd0o1p   rd0o1p 0  0  rsil w=1u l=30.8u
xwd0o1n  d0o1n  0  cparasitic c=60f
xfd0o1n   vcc_load d0o1n fd0o1n  0  npn13G2 Nx=1
xtd0o1n   fd0o1n vbt  rd0o1n  0  npn13G2 Nx=1
xrd0o1n   rd0o1n 0  0  rsil w=1u l=30.8u
xwd0o2p  d0o2p  0  cparasitic c=60f
xfd0o2p   vcc_load d0o2p fd0o2p  0  npn13G2 Nx=1
xtd0o2p   fd0o2p vbt  rd0o2p  0  npn13G2 Nx=1
xrd0o2p   rd0o2p 0  0  rsil w=1u l=30.8u
xwd0o2n  d0o2n  0  cparasitic c=60f
xfd0o2n   vcc_load d0o2n fd0o2n  0  npn13G2 Nx=1
xtd0o2n   fd0o2n vbt  rd0o2n  0  npn13G2 Nx=1
xrd0o2n   rd0o2n 0  0  rsil w=1u l=30.8u
xwd0o3p  d0o3p  0  cparasitic c=60f
xfd0o3p   vcc_load d0o3p fd0o3p  0  npn13G2 Nx=1
xtd0o3p   fd0o3p vbt  rd0o3p  0  npn13G2 Nx=1
xrd0o3p   rd0o3p 0  0  rsil w=1u l=30.8u
xwd0o3n  d0o3n  0  cparasitic c=60f
xfd0o3n   vcc_load d0o3n fd0o3n  0  npn13G2 Nx=1
xtd0o3n   fd0o3n vbt  rd0o3n  0  npn13G2 Nx=1
xrd0o3n   rd0o3n 0  0  rsil w=1u l=30.8u

xwd1o0p  d1o0p  0  cparasitic c=60f
xfd1o0p   vcc_load d1o0p fd1o0p  0  npn13G2 Nx=1
xtd1o0p   fd1o0p vbt  rd1o0p  0  npn13G2 Nx=1
xrd1o0p   rd1o0p 0  0  rsil w=1u l=30.8u
xwd1o0n  d1o0n  0  cparasitic c=60f
xfd1o0n   vcc_load d1o0n fd1o0n  0  npn13G2 Nx=1
xtd1o0n   fd1o0n vbt  rd1o0n  0  npn13G2 Nx=1
xrd1o0n   rd1o0n 0  0  rsil w=1u l=30.8u
xwd1o1p  d1o1p  0  cparasitic c=60f
xfd1o1p   vcc_load d1o1p fd1o1p  0  npn13G2 Nx=1
xtd1o1p   fd1o1p vbt  rd1o1p  0  npn13G2 Nx=1
xrd1o1p   rd1o1p 0  0  rsil w=1u l=30.8u
xwd1o1n  d1o1n  0  cparasitic c=60f
xfd1o1n   vcc_load d1o1n fd1o1n  0  npn13G2 Nx=1
xtd1o1n   fd1o1n vbt  rd1o1n  0  npn13G2 Nx=1
xrd1o1n   rd1o1n 0  0  rsil w=1u l=30.8u
xwd1o2p  d1o2p  0  cparasitic c=60f
xfd1o2p   vcc_load d1o2p fd1o2p  0  npn13G2 Nx=1
xtd1o2p   fd1o2p vbt  rd1o2p  0  npn13G2 Nx=1
xrd1o2p   rd1o2p 0  0  rsil w=1u l=30.8u
xwd1o2n  d1o2n  0  cparasitic c=60f
xfd1o2n   vcc_load d1o2n fd1o2n  0  npn13G2 Nx=1
xtd1o2n   fd1o2n vbt  rd1o2n  0  npn13G2 Nx=1
xrd1o2n   rd1o2n 0  0  rsil w=1u l=30.8u
xwd1o3p  d1o3p  0  cparasitic c=60f
xfd1o3p   vcc_load d1o3p fd1o3p  0  npn13G2 Nx=1
xtd1o3p   fd1o3p vbt  rd1o3p  0  npn13G2 Nx=1
xrd1o3p   rd1o3p 0  0  rsil w=1u l=30.8u
xwd1o3n  d1o3n  0  cparasitic c=60f
xfd1o3n   vcc_load d1o3n fd1o3n  0  npn13G2 Nx=1
xtd1o3n   fd1o3n vbt  rd1o3n  0  npn13G2 Nx=1
xrd1o3n   rd1o3n 0  0  rsil w=1u l=30.8u

xwd2o0p  d2o0p  0  cparasitic c=60f
xfd2o0p   vcc_load d2o0p fd2o0p  0  npn13G2 Nx=1
xtd2o0p   fd2o0p vbt  rd2o0p  0  npn13G2 Nx=1
xrd2o0p   rd2o0p 0  0  rsil w=1u l=30.8u
xwd2o0n  d2o0n  0  cparasitic c=60f
xfd2o0n   vcc_load d2o0n fd2o0n  0  npn13G2 Nx=1
xtd2o0n   fd2o0n vbt  rd2o0n  0  npn13G2 Nx=1
xrd2o0n   rd2o0n 0  0  rsil w=1u l=30.8u
xwd2o1p  d2o1p  0  cparasitic c=60f
xfd2o1p   vcc_load d2o1p fd2o1p  0  npn13G2 Nx=1
xtd2o1p   fd2o1p vbt  rd2o1p  0  npn13G2 Nx=1
xrd2o1p   rd2o1p 0  0  rsil w=1u l=30.8u
xwd2o1n  d2o1n  0  cparasitic c=60f
xfd2o1n   vcc_load d2o1n fd2o1n  0  npn13G2 Nx=1
xtd2o1n   fd2o1n vbt  rd2o1n  0  npn13G2 Nx=1
xrd2o1n   rd2o1n 0  0  rsil w=1u l=30.8u
xwd2o2p  d2o2p  0  cparasitic c=60f
xfd2o2p   vcc_load d2o2p fd2o2p  0  npn13G2 Nx=1
xtd2o2p   fd2o2p vbt  rd2o2p  0  npn13G2 Nx=1
xrd2o2p   rd2o2p 0  0  rsil w=1u l=30.8u
xwd2o2n  d2o2n  0  cparasitic c=60f
xfd2o2n   vcc_load d2o2n fd2o2n  0  npn13G2 Nx=1
xtd2o2n   fd2o2n vbt  rd2o2n  0  npn13G2 Nx=1
xrd2o2n   rd2o2n 0  0  rsil w=1u l=30.8u
xwd2o3p  d2o3p  0  cparasitic c=60f
xfd2o3p   vcc_load d2o3p fd2o3p  0  npn13G2 Nx=1
xtd2o3p   fd2o3p vbt  rd2o3p  0  npn13G2 Nx=1
xrd2o3p   rd2o3p 0  0  rsil w=1u l=30.8u
xwd2o3n  d2o3n  0  cparasitic c=60f
xfd2o3n   vcc_load d2o3n fd2o3n  0  npn13G2 Nx=1
xtd2o3n   fd2o3n vbt  rd2o3n  0  npn13G2 Nx=1
xrd2o3n   rd2o3n 0  0  rsil w=1u l=30.8u

xwd3o0p  d3o0p  0  cparasitic c=60f
xfd3o0p   vcc_load d3o0p fd3o0p  0  npn13G2 Nx=1
xtd3o0p   fd3o0p vbt  rd3o0p  0  npn13G2 Nx=1
xrd3o0p   rd3o0p 0  0  rsil w=1u l=30.8u
xwd3o0n  d3o0n  0  cparasitic c=60f
xfd3o0n   vcc_load d3o0n fd3o0n  0  npn13G2 Nx=1
xtd3o0n   fd3o0n vbt  rd3o0n  0  npn13G2 Nx=1
xrd3o0n   rd3o0n 0  0  rsil w=1u l=30.8u
xwd3o1p  d3o1p  0  cparasitic c=60f
xfd3o1p   vcc_load d3o1p fd3o1p  0  npn13G2 Nx=1
xtd3o1p   fd3o1p vbt  rd3o1p  0  npn13G2 Nx=1
xrd3o1p   rd3o1p 0  0  rsil w=1u l=30.8u
xwd3o1n  d3o1n  0  cparasitic c=60f
xfd3o1n   vcc_load d3o1n fd3o1n  0  npn13G2 Nx=1
xtd3o1n   fd3o1n vbt  rd3o1n  0  npn13G2 Nx=1
xrd3o1n   rd3o1n 0  0  rsil w=1u l=30.8u
xwd3o2p  d3o2p  0  cparasitic c=60f
xfd3o2p   vcc_load d3o2p fd3o2p  0  npn13G2 Nx=1
xtd3o2p   fd3o2p vbt  rd3o2p  0  npn13G2 Nx=1
xrd3o2p   rd3o2p 0  0  rsil w=1u l=30.8u
xwd3o2n  d3o2n  0  cparasitic c=60f
xfd3o2n   vcc_load d3o2n fd3o2n  0  npn13G2 Nx=1
xtd3o2n   fd3o2n vbt  rd3o2n  0  npn13G2 Nx=1
xrd3o2n   rd3o2n 0  0  rsil w=1u l=30.8u
xwd3o3p  d3o3p  0  cparasitic c=60f
xfd3o3p   vcc_load d3o3p fd3o3p  0  npn13G2 Nx=1
xtd3o3p   fd3o3p vbt  rd3o3p  0  npn13G2 Nx=1
xrd3o3p   rd3o3p 0  0  rsil w=1u l=30.8u
xwd3o3n  d3o3n  0  cparasitic c=60f
xfd3o3n   vcc_load d3o3n fd3o3n  0  npn13G2 Nx=1
xtd3o3n   fd3o3n vbt  rd3o3n  0  npn13G2 Nx=1
xrd3o3n   rd3o3n 0  0  rsil w=1u l=30.8u

* The dividers have no reset. A fixed start state keeps the rotation repeatable.
.ic v(xdiv1.mp)={vcc} v(xdiv1.mn)={vcc-0.25} v(xdiv2.mp)={vcc} v(xdiv2.mn)={vcc-0.25}
+   v(xdiv3.mp)={vcc} v(xdiv3.mn)={vcc-0.25}

.control
tran 1p 9n

* ------------------------------------------------------------------------------
* Supply currents, 5 to 9 ns
* ------------------------------------------------------------------------------
meas tran i_clk_in     avg i(vccin)   from=5n to=9n
meas tran i_clk_tree   avg i(vcctree) from=5n to=9n
meas tran i_div_4g     avg i(vccdiv1) from=5n to=9n
meas tran i_div_2g     avg i(vccdiv2) from=5n to=9n
meas tran i_div_1g     avg i(vccdiv3) from=5n to=9n
meas tran i_demux4_0   avg i(vccd0)   from=5n to=9n
meas tran i_demux4_1   avg i(vccd1)   from=5n to=9n
meas tran i_demux4_2   avg i(vccd2)   from=5n to=9n
meas tran i_demux4_3   avg i(vccd3)   from=5n to=9n
let ma_clk_in   = -1000*i_clk_in
let ma_clk_tree = -1000*i_clk_tree
let ma_div2_4g  = -1000*i_div_4g
let ma_div2_2g  = -1000*i_div_2g
let ma_div2_1g  = -1000*i_div_1g
let ma_demux4   = -1000*(i_demux4_0+i_demux4_1+i_demux4_2+i_demux4_3)/4
let mw_clock    = (ma_clk_in+ma_clk_tree)*{vcc}
let mw_dividers = (ma_div2_4g+ma_div2_2g+ma_div2_1g)*{vcc}
let mw_demux4x4 = 4*ma_demux4*{vcc}
print ma_clk_in ma_clk_tree ma_div2_4g ma_div2_2g ma_div2_1g ma_demux4
print mw_clock mw_dividers mw_demux4x4
print v(vbt)

* ------------------------------------------------------------------------------
* Clock delays: source edge at 6.02 ns to slicer pins, then through the dividers
* ------------------------------------------------------------------------------
let ck = v(sckp)-v(sckn)
let c0 = v(c0p)-v(c0n)
let c1 = v(c1p)-v(c1n)
let c2 = v(c2p)-v(c2n)
let c3 = v(c3p)-v(c3n)
let c4 = v(c4p)-v(c4n)
let c5 = v(c5p)-v(c5n)
let dk = v(dp)-v(dn)
let i1 = v(i1p)-v(i1n)
let q1 = v(q1p)-v(q1n)
let i2 = v(i2p)-v(i2n)
let q2 = v(q2p)-v(q2n)
let i3 = v(i3p)-v(i3n)
let q3 = v(q3p)-v(q3n)
meas tran t_src  when ck=0 rise=1 from=6n
meas tran t_c0   when c0=0 rise=1 from=6n
meas tran t_c1   when c1=0 rise=1 from=6n
meas tran t_c2   when c2=0 rise=1 from=6n
meas tran t_c3   when c3=0 rise=1 from=6n
meas tran t_c4   when c4=0 rise=1 from=6n
meas tran t_c5   when c5=0 rise=1 from=6n
meas tran t_dk   when dk=0 rise=1 from=6n
meas tran t_i1   when i1=0 cross=1 from=$&t_dk
meas tran t_i1r  when i1=0 rise=1 from=6n
meas tran t_dv2  when i1=0 rise=1 from=6n
meas tran t_i2   when i2=0 cross=1 from=$&t_dv2
meas tran t_dv3  when i2=0 rise=1 from=6n
meas tran t_i3   when i3=0 cross=1 from=$&t_dv3
let ps_source_to_slicer = (t_c0-t_src)*1e12
let slicer_edges = vector(6)
let slicer_edges[0] = t_c0
let slicer_edges[1] = t_c1
let slicer_edges[2] = t_c2
let slicer_edges[3] = t_c3
let slicer_edges[4] = t_c4
let slicer_edges[5] = t_c5
let ps_slicer_skew      = (vecmax(slicer_edges)-vecmin(slicer_edges))*1e12
let ps_divider_clk_skew = (t_dk-t_c0)*1e12
let ps_div2_4g          = (t_i1-t_dk)*1e12
let ps_div2_2g          = (t_i2-t_dv2)*1e12
let ps_div2_1g          = (t_i3-t_dv3)*1e12
print ps_source_to_slicer ps_slicer_skew ps_divider_clk_skew ps_div2_4g ps_div2_2g ps_div2_1g
meas tran c0_high max v(c0p) from=6n to=7n
meas tran c0_low  min v(c0p) from=6n to=7n
meas tran c0_rise trig v(c0p) val=1.38 rise=1 targ v(c0p) val=1.53 rise=1 from=6n
print c0_high c0_low

* ------------------------------------------------------------------------------
* Sampling margins: data transition to sampling clock edge, both sides
* ------------------------------------------------------------------------------
let dat = v(m0p)-v(m0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=6n
  meas tran t_b when i1=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l1_bank0"
  end
  let setup = t_b-t_a
  let hold = t_a+125e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l1_bank0_setup = setup_min*1e12
let ps_l1_bank0_hold = hold_min*1e12
print ps_l1_bank0_setup ps_l1_bank0_hold

let dat = v(l0p)-v(l0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=6n
  meas tran t_b when i1=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l1_bank1"
  end
  let setup = t_b-t_a
  let hold = t_a+125e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l1_bank1_setup = setup_min*1e12
let ps_l1_bank1_hold = hold_min*1e12
print ps_l1_bank1_setup ps_l1_bank1_hold

let dat = v(m1p)-v(m1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=6n
  meas tran t_b when q1=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l1_bank2"
  end
  let setup = t_b-t_a
  let hold = t_a+125e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l1_bank2_setup = setup_min*1e12
let ps_l1_bank2_hold = hold_min*1e12
print ps_l1_bank2_setup ps_l1_bank2_hold

let dat = v(l1p)-v(l1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=6n
  meas tran t_b when q1=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l1_bank3"
  end
  let setup = t_b-t_a
  let hold = t_a+125e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l1_bank3_setup = setup_min*1e12
let ps_l1_bank3_hold = hold_min*1e12
print ps_l1_bank3_setup ps_l1_bank3_hold

let dat = v(xd0.ep)-v(xd0.en)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when q2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank0_e"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank0_e_setup = setup_min*1e12
let ps_l2_bank0_e_hold = hold_min*1e12
print ps_l2_bank0_e_setup ps_l2_bank0_e_hold

let dat = v(xd0.fp)-v(xd0.fn)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when q2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank0_f"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank0_f_setup = setup_min*1e12
let ps_l2_bank0_f_hold = hold_min*1e12
print ps_l2_bank0_f_setup ps_l2_bank0_f_hold

let dat = v(xd1.ep)-v(xd1.en)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when q2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank1_e"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank1_e_setup = setup_min*1e12
let ps_l2_bank1_e_hold = hold_min*1e12
print ps_l2_bank1_e_setup ps_l2_bank1_e_hold

let dat = v(xd1.fp)-v(xd1.fn)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when q2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank1_f"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank1_f_setup = setup_min*1e12
let ps_l2_bank1_f_hold = hold_min*1e12
print ps_l2_bank1_f_setup ps_l2_bank1_f_hold

let dat = v(xd2.ep)-v(xd2.en)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank2_e"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank2_e_setup = setup_min*1e12
let ps_l2_bank2_e_hold = hold_min*1e12
print ps_l2_bank2_e_setup ps_l2_bank2_e_hold

let dat = v(xd2.fp)-v(xd2.fn)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank2_f"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank2_f_setup = setup_min*1e12
let ps_l2_bank2_f_hold = hold_min*1e12
print ps_l2_bank2_f_setup ps_l2_bank2_f_hold

let dat = v(xd3.ep)-v(xd3.en)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank3_e"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank3_e_setup = setup_min*1e12
let ps_l2_bank3_e_hold = hold_min*1e12
print ps_l2_bank3_e_setup ps_l2_bank3_e_hold

let dat = v(xd3.fp)-v(xd3.fn)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i2=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: l2_bank3_f"
  end
  let setup = t_b-t_a
  let hold = t_a+250e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_l2_bank3_f_setup = setup_min*1e12
let ps_l2_bank3_f_hold = hold_min*1e12
print ps_l2_bank3_f_setup ps_l2_bank3_f_hold

let dat = v(d0o0p)-v(d0o0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank0_o0"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank0_o0_setup = setup_min*1e12
let ps_g1_bank0_o0_hold = hold_min*1e12
print ps_g1_bank0_o0_setup ps_g1_bank0_o0_hold

let dat = v(d0o1p)-v(d0o1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank0_o1"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank0_o1_setup = setup_min*1e12
let ps_g1_bank0_o1_hold = hold_min*1e12
print ps_g1_bank0_o1_setup ps_g1_bank0_o1_hold

let dat = v(d0o2p)-v(d0o2n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank0_o2"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank0_o2_setup = setup_min*1e12
let ps_g1_bank0_o2_hold = hold_min*1e12
print ps_g1_bank0_o2_setup ps_g1_bank0_o2_hold

let dat = v(d0o3p)-v(d0o3n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank0_o3"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank0_o3_setup = setup_min*1e12
let ps_g1_bank0_o3_hold = hold_min*1e12
print ps_g1_bank0_o3_setup ps_g1_bank0_o3_hold

let dat = v(d1o0p)-v(d1o0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank1_o0"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank1_o0_setup = setup_min*1e12
let ps_g1_bank1_o0_hold = hold_min*1e12
print ps_g1_bank1_o0_setup ps_g1_bank1_o0_hold

let dat = v(d1o1p)-v(d1o1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank1_o1"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank1_o1_setup = setup_min*1e12
let ps_g1_bank1_o1_hold = hold_min*1e12
print ps_g1_bank1_o1_setup ps_g1_bank1_o1_hold

let dat = v(d1o2p)-v(d1o2n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank1_o2"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank1_o2_setup = setup_min*1e12
let ps_g1_bank1_o2_hold = hold_min*1e12
print ps_g1_bank1_o2_setup ps_g1_bank1_o2_hold

let dat = v(d1o3p)-v(d1o3n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank1_o3"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank1_o3_setup = setup_min*1e12
let ps_g1_bank1_o3_hold = hold_min*1e12
print ps_g1_bank1_o3_setup ps_g1_bank1_o3_hold

let dat = v(d2o0p)-v(d2o0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank2_o0"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank2_o0_setup = setup_min*1e12
let ps_g1_bank2_o0_hold = hold_min*1e12
print ps_g1_bank2_o0_setup ps_g1_bank2_o0_hold

let dat = v(d2o1p)-v(d2o1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank2_o1"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank2_o1_setup = setup_min*1e12
let ps_g1_bank2_o1_hold = hold_min*1e12
print ps_g1_bank2_o1_setup ps_g1_bank2_o1_hold

let dat = v(d2o2p)-v(d2o2n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank2_o2"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank2_o2_setup = setup_min*1e12
let ps_g1_bank2_o2_hold = hold_min*1e12
print ps_g1_bank2_o2_setup ps_g1_bank2_o2_hold

let dat = v(d2o3p)-v(d2o3n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank2_o3"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank2_o3_setup = setup_min*1e12
let ps_g1_bank2_o3_hold = hold_min*1e12
print ps_g1_bank2_o3_setup ps_g1_bank2_o3_hold

let dat = v(d3o0p)-v(d3o0n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank3_o0"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank3_o0_setup = setup_min*1e12
let ps_g1_bank3_o0_hold = hold_min*1e12
print ps_g1_bank3_o0_setup ps_g1_bank3_o0_hold

let dat = v(d3o1p)-v(d3o1n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank3_o1"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank3_o1_setup = setup_min*1e12
let ps_g1_bank3_o1_hold = hold_min*1e12
print ps_g1_bank3_o1_setup ps_g1_bank3_o1_hold

let dat = v(d3o2p)-v(d3o2n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank3_o2"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank3_o2_setup = setup_min*1e12
let ps_g1_bank3_o2_hold = hold_min*1e12
print ps_g1_bank3_o2_setup ps_g1_bank3_o2_hold

let dat = v(d3o3p)-v(d3o3n)
let setup_min = 1
let hold_min = 1
let j = 1
while j <= 4
  let t_a = 0
  let t_b = 0
  meas tran t_a when dat=0 cross=$&j from=3n
  meas tran t_b when i3=0 cross=1 from=$&t_a
  if t_a = 0 or t_b = 0
    echo "margin measurement failed: g1_bank3_o3"
  end
  let setup = t_b-t_a
  let hold = t_a+500e-12-t_b
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  let j = j+1
end
let ps_g1_bank3_o3_setup = setup_min*1e12
let ps_g1_bank3_o3_hold = hold_min*1e12
print ps_g1_bank3_o3_setup ps_g1_bank3_o3_hold

* ------------------------------------------------------------------------------
* Bit check at the 1 GHz edges against n = n0 + 2(4m + k) + p
* ------------------------------------------------------------------------------
compose seqs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
let ns = 160
let words = 10
let edge = vector(words)
let m = 0
while m < words
  let crossing = m+1
  meas tran tedge when i3=0 cross=$&crossing from=3.5n
  let edge[m] = tedge
  let m = m+1
end

let rx = vector(16*words)*0
let dat = v(d0o0p)-v(d0o0n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[0*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d0o1p)-v(d0o1n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[1*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d0o2p)-v(d0o2n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[2*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d0o3p)-v(d0o3n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[3*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d1o0p)-v(d1o0n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[4*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d1o1p)-v(d1o1n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[5*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d1o2p)-v(d1o2n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[6*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d1o3p)-v(d1o3n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[7*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d2o0p)-v(d2o0n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[8*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d2o1p)-v(d2o1n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[9*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d2o2p)-v(d2o2n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[10*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d2o3p)-v(d2o3n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[11*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d3o0p)-v(d3o0n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[12*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d3o1p)-v(d3o1n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[13*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d3o2p)-v(d3o2n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[14*words+m] = sample gt 0
  let m = m+1
end
let dat = v(d3o3p)-v(d3o3n)
let m = 0
while m < words
  let sample = 0
  let at_time = edge[m]
  meas tran sample find dat at=$&at_time
  let rx[15*words+m] = sample gt 0
  let m = m+1
end

let span = ns-8*words-8
let errors = vector(4*span)*0
let n0 = 0
while n0 < span
  let d = 0
  while d < 4
    let p = floor(d/2)
    let k = 0
    while k < 4
      let m = 0
      while m < words
        let n = n0+8*m+2*k+p
        let want = seqs[d*ns+n]
        if rx[(4*d+k)*words+m] <> want
          let errors[4*n0+d] = errors[4*n0+d]+1
        end
        let m = m+1
      end
      let k = k+1
    end
    let d = d+1
  end
  let n0 = n0+1
end

* best common n0, and each bank on its own
let best = 0
let best_errors = 1000
let bank_best = vector(4)*0
let bank_errors = vector(4)*0+1000
let n0 = 0
while n0 < span
  let total = errors[4*n0]+errors[4*n0+1]+errors[4*n0+2]+errors[4*n0+3]
  if total < best_errors
    let best_errors = total
    let best = n0
  end
  let d = 0
  while d < 4
    if errors[4*n0+d] < bank_errors[d]
      let bank_errors[d] = errors[4*n0+d]
      let bank_best[d] = n0
    end
    let d = d+1
  end
  let n0 = n0+1
end
let bits_checked = 16*words
echo "bits_checked = $&bits_checked"
echo "bit_errors = $&best_errors"
echo "n0 = $&best"
let n0_bank0 = bank_best[0]
let n0_bank1 = bank_best[1]
let n0_bank2 = bank_best[2]
let n0_bank3 = bank_best[3]
print n0_bank0 n0_bank1 n0_bank2 n0_bank3
.endc

.end
