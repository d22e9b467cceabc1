* ==============================================================================
* lane_front.sp    pads, CTLE, clock tree and slicers of the lane
* ==============================================================================
* Top-level netlist, included by the lane decks after the cells.
* Every block takes its supplies from a net of its own (vcc_BLOCK, vdd_BLOCK),
* which the bench ties to vcc or vdd through a 0 V source to read its power.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias      iref vbt vcc_bias vss                            bias

* ------------------------------------------------------------------------------
* Pads and termination
* ------------------------------------------------------------------------------
xpadp      rxpadp corep vcc_term vss                        rx_pad
xpadn      rxpadn coren vcc_term vss                        rx_pad
xwpadp     corep vss                                        cparasitic c=6f
xwpadn     coren vss                                        cparasitic c=6f
xterm      corep coren vcm vbt vcc_term vss                 rx_term
xshort     corep coren mute vcc_term vss                    input_short

* ------------------------------------------------------------------------------
* CTLE
* ------------------------------------------------------------------------------
xhf        corep coren hfp hfn hf2 hf1 hf0 vbt vcc_ctle_hf vdd_ctle vss      ctle_hf
xwhfp      hfp vss                                          cparasitic c=20f
xwhfn      hfn vss                                          cparasitic c=20f
xlf        hfp hfn out0p out0n out1p out1n lf1 lf0 vbt vcc_ctle_lf vss          ctle_lf
xwout0p    out0p vss                                        cparasitic c=20f
xwout0n    out0n vss                                        cparasitic c=20f
xwout1p    out1p vss                                        cparasitic c=20f
xwout1n    out1n vss                                        cparasitic c=20f

* ------------------------------------------------------------------------------
* Clock inputs, interpolator and tree
* ------------------------------------------------------------------------------
* The bench sends I on ckp/ckn and Q a quarter period later on cqp/cqn. The
* interpolator's code bus pt*/pg* comes from the bench at a fixed code, and
* its second clk_in counts with it.
xckin      ckp ckn ckip ckin vbt vcc_clock vss              clk_in
xckinq     cqp cqn ckqp ckqn vbt vcc_pi vss                 clk_in
xwckip     ckip vss                                         cparasitic c=20f
xwckin     ckin vss                                         cparasitic c=20f
xwckqp     ckqp vss                                         cparasitic c=20f
xwckqn     ckqn vss                                         cparasitic c=20f
xpi        ckip ckin ckqp ckqn pip pin
+          pt31 pt30 pt29 pt28 pt27 pt26 pt25 pt24 pt23 pt22 pt21 pt20 pt19 pt18 pt17 pt16
+          pt15 pt14 pt13 pt12 pt11 pt10 pt9 pt8 pt7 pt6 pt5 pt4 pt3 pt2 pt1 pt0
+          pg1 pg0 vbt vcc_pi vdd_pi vss pi_core
xwpip      pip vss                                          cparasitic c=20f
xwpin      pin vss                                          cparasitic c=20f
xtree      pip pin c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n c6p c6n c7p c7n dvp dvn vbt vcc_clock vss clk_tree
xwc0p      c0p vss                                          cparasitic c=40f
xwc0n      c0n vss                                          cparasitic c=40f
xwc1p      c1p vss                                          cparasitic c=40f
xwc1n      c1n vss                                          cparasitic c=40f
xwc2p      c2p vss                                          cparasitic c=40f
xwc2n      c2n vss                                          cparasitic c=40f
xwc3p      c3p vss                                          cparasitic c=40f
xwc3n      c3n vss                                          cparasitic c=40f
xwc4p      c4p vss                                          cparasitic c=40f
xwc4n      c4n vss                                          cparasitic c=40f
xwc5p      c5p vss                                          cparasitic c=40f
xwc5n      c5n vss                                          cparasitic c=40f
xwc6p      c6p vss                                          cparasitic c=40f
xwc6n      c6n vss                                          cparasitic c=40f
xwc7p      c7p vss                                          cparasitic c=40f
xwc7n      c7n vss                                          cparasitic c=40f

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------
* Every slicer has its own code bus th{phase}{level}_{bit}, bit 5 the sign.
* The pedestal nets come from the bench. Phase 1 takes its clock with p and n
* swapped.
xs00  out0p out0n c0p c0n t00p t00n th00_5 th00_4 th00_3 th00_2 th00_1 th00_0 zero  ped  vbt vcc_slicer vdd_slicer vss slicer
xs01  out0p out0n c1p c1n t01p t01n th01_5 th01_4 th01_3 th01_2 th01_1 th01_0 zero  zero vbt vcc_slicer vdd_slicer vss slicer
xs02  out0p out0n c2p c2n t02p t02n th02_5 th02_4 th02_3 th02_2 th02_1 th02_0 ped   zero vbt vcc_slicer vdd_slicer vss slicer
xs10  out1p out1n c3n c3p t10p t10n th10_5 th10_4 th10_3 th10_2 th10_1 th10_0 zero  ped  vbt vcc_slicer vdd_slicer vss slicer
xs11  out1p out1n c4n c4p t11p t11n th11_5 th11_4 th11_3 th11_2 th11_1 th11_0 zero  zero vbt vcc_slicer vdd_slicer vss slicer
xs12  out1p out1n c5n c5p t12p t12n th12_5 th12_4 th12_3 th12_2 th12_1 th12_0 ped   zero vbt vcc_slicer vdd_slicer vss slicer

* ------------------------------------------------------------------------------
* Error slicers
* ------------------------------------------------------------------------------
* One slicer a phase with the up pedestal on, its threshold at the top level
* dLev from its own code bus te{phase}_{bit}.
xse0  out0p out0n c6p c6n e0p e0n te0_5 te0_4 te0_3 te0_2 te0_1 te0_0 ped   zero vbt vcc_error vdd_error vss slicer
xse1  out1p out1n c7n c7p e1p e1n te1_5 te1_4 te1_3 te1_2 te1_1 te1_0 ped   zero vbt vcc_error vdd_error vss slicer
