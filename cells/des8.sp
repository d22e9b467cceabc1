* ==============================================================================
* des8.sp    CMOS 1:8 deserializer of one 2 Gb/s stream
* ==============================================================================
* Kit standard cells, instantiated by name. RESET_B is tied to vdd, so the word
* boundary is set by the start state of the shared cmos_div.

.subckt des8 d clk1g clk500 clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ------------------------------------------------------------------------------
* Data delay and local clock inversions
* ------------------------------------------------------------------------------
* The demux outputs change 170 to 197 ps after the 1 GHz divider edge, and
* the clock path through clk_buf and the heavily loaded cml2cmos is 65 to
* 100 ps slower than the data path. One delay cell then puts the data edges
* near the middle between the sampling edges of the first flops.
xdly    dd    d      vdd vss  sg13g2_dlygate4sd1_1    ; about 110 ps at tt

xinv1   ck1n  clk1g  vdd vss  sg13g2_inv_1    ; one flop load each
xinv5   ck5n  clk500 vdd vss  sg13g2_inv_1
xinv25  ck25n clk250 vdd vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* 1:2 on both edges of clk1g
* ------------------------------------------------------------------------------
xs1r    r1    clk1g  dd   vdd vdd vss  sg13g2_dfrbpq_1    ; odd bit, fan-out of two
xs1f    f1    ck1n   dd   vdd vdd vss  sg13g2_dfrbpq_1    ; even bit, sampled half a cycle earlier
xs1e    e1    clk1g  f1   vdd vdd vss  sg13g2_dfrbpq_1    ; even bit back on the rising edge

* ------------------------------------------------------------------------------
* 1:2 at 500 MHz
* ------------------------------------------------------------------------------
* stream s (s0 to s3) carries bit 4m+s of each group of four
xs2r0   s2    clk500 e1   vdd vdd vss  sg13g2_dfrbpq_1    ; fan-out of two at 500 MHz
xs2f0   f2e   ck5n   e1   vdd vdd vss  sg13g2_dfrbpq_1
xs2e0   s0    clk500 f2e  vdd vdd vss  sg13g2_dfrbpq_1

xs2r1   s3    clk500 r1   vdd vdd vss  sg13g2_dfrbpq_1
xs2f1   f2r   ck5n   r1   vdd vdd vss  sg13g2_dfrbpq_1
xs2e1   s1    clk500 f2r  vdd vdd vss  sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* 1:2 at 250 MHz, every q on the rising edge of clk250
* ------------------------------------------------------------------------------
xs3r0   q4    clk250 s0   vdd vdd vss  sg13g2_dfrbpq_1    ; drives the logic input only
xs3f0   f30   ck25n  s0   vdd vdd vss  sg13g2_dfrbpq_1
xs3e0   q0    clk250 f30  vdd vdd vss  sg13g2_dfrbpq_1

xs3r1   q5    clk250 s1   vdd vdd vss  sg13g2_dfrbpq_1
xs3f1   f31   ck25n  s1   vdd vdd vss  sg13g2_dfrbpq_1
xs3e1   q1    clk250 f31  vdd vdd vss  sg13g2_dfrbpq_1

xs3r2   q6    clk250 s2   vdd vdd vss  sg13g2_dfrbpq_1
xs3f2   f32   ck25n  s2   vdd vdd vss  sg13g2_dfrbpq_1
xs3e2   q2    clk250 f32  vdd vdd vss  sg13g2_dfrbpq_1

xs3r3   q7    clk250 s3   vdd vdd vss  sg13g2_dfrbpq_1
xs3f3   f33   ck25n  s3   vdd vdd vss  sg13g2_dfrbpq_1
xs3e3   q3    clk250 f33  vdd vdd vss  sg13g2_dfrbpq_1

.ends des8
