* ==============================================================================
* cmos_div.sp    shared clk1g divider for clk500 and clk250
* ==============================================================================
* Both toggles run on falling edges. clk500 then moves half a clk1g cycle after
* the first-stage outputs of des8 change, and clk250 half a clk500 cycle after
* the second-stage outputs.

.subckt cmos_div clk1g clk500 clk250 vdd vss

xinv1   ck1n   clk1g  vdd vss  sg13g2_inv_1    ; one pin on the clk1g spine

* ------------------------------------------------------------------------------
* Toggles
* ------------------------------------------------------------------------------
xt500   q500   q500n  ck1n  q500n vdd vdd vss  sg13g2_dfrbp_1    ; Q_N fed back, also clocks the next toggle
xt250   q250   q250n  q500n q250n vdd vdd vss  sg13g2_dfrbp_1    ; rises on the falling edge of clk500

* ------------------------------------------------------------------------------
* Drivers for sixteen des8 blocks
* ------------------------------------------------------------------------------
xbuf500 clk500 q500   vdd vss  sg13g2_buf_16    ; 80 flop and inverter pins plus the spine
xbuf250 clk250 q250   vdd vss  sg13g2_buf_16    ; 144 pins plus the spine

.ends cmos_div
