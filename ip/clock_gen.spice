* Non-overlapping clock phases from CLK
.subckt clock_gen CLK PHI1 PHI1E PHI2 PRESET STROBE1 STROBE2 VDD VSS

* clock taps
XK1 clk1_b CLK VDD VSS sg13g2_inv_2 $ drives the RC, two taps and the PHI1E gate
XK2 clk2 clk1_b VDD VSS sg13g2_inv_1 $ light load, matches XD1
XK3 clk3_b clk2 VDD VSS sg13g2_inv_1 $ light load, matches XD2

* delayed clock
* The non-overlap gaps come from this RC rather than from gate delays. The kit gates are 2.3x
* slower at ss_cold than at ff_hot, so gaps made of gates that are wide enough at ff_hot would
* take about 0.5 ns from each phase at ss_cold. The RC moves only 1.4x over the corners.
XRD clk1_b slow_b VSS rppd w=0.5u l=22.5u b=0 $ about 11.7 kohm, high so the XK1 drive adds little
XCD slow_b VSS cap_cmim w=3u l=3u $ 13.5 fF plus the XD1 gate, about 0.2 ns to the switching point
* XD1 is a NOR with one input low, so it switches below mid-supply. This shortens the PHI1-to-PHI2
* gap and lengthens the PHI2-to-PHI1 gap, which the one-stage-longer PHI2 path skews the other way.
XD1 late slow_b VSS VDD VSS sg13g2_nor2_2 $ strong enough to sense the slow edge quickly at ss_cold
XD2 late_b late VDD VSS sg13g2_inv_2 $ drives the PHI2 and PHI1E gates

* PHI1, CLK and delayed clock high
XP1 act1_b clk2 late VDD VSS sg13g2_nand2_1 $ minimum, light fanout
XP1A act1 act1_b VDD VSS sg13g2_inv_2 $ taper x4 toward the driver
XP1B drive1_b act1 VDD VSS sg13g2_inv_4 $ taper x4 toward the driver
XP1C PHI1 drive1_b VDD VSS sg13g2_inv_16 $ 200 fF in under 100 ps at tt
XS1 STROBE1 PHI1 VDD VSS sg13g2_inv_4 $ 30 fF, sharp strobe edge

* PHI1E, the sampling edge
* clk1_b ends PHI1E two stages ahead of PHI1, and late_b starts it about with PHI1
XE sample clk1_b late_b VDD VSS sg13g2_nor2_2 $ short path from CLK to the sampling edge
XEA sample_b sample VDD VSS sg13g2_inv_2 $ taper x4 toward the driver
XEB PHI1E sample_b VDD VSS sg13g2_inv_8 $ 100 fF in under 100 ps at tt

* PHI2, CLK and delayed clock low
XP2 act2_b clk3_b late_b VDD VSS sg13g2_nand2_1 $ minimum, light fanout
XP2A act2 act2_b VDD VSS sg13g2_inv_2 $ also drives the preset gate
XP2B drive2_b act2 VDD VSS sg13g2_inv_8 $ drives 24x of output stage and the preset delay
XP2C PHI2 drive2_b VDD VSS sg13g2_inv_16 $ with XP2D, 300 fF in under 100 ps at tt
XP2D PHI2 drive2_b VDD VSS sg13g2_inv_8 $ with XP2C
XS2 STROBE2 PHI2 VDD VSS sg13g2_inv_8 $ 60 fF, fires after PHI2 has fallen

* preset pulse
XPD hold_b drive2_b VDD VSS sg13g2_dlygate4sd2_1 $ sets the pulse width, long enough for OUT to reach the rails from either rail at ff_hot
XPG preset_b act2 hold_b VDD VSS sg13g2_nand2_2 $ drives the 12x output stage
XPB PRESET preset_b VDD VSS sg13g2_inv_8 $ with XPC, 150 fF
XPC PRESET preset_b VDD VSS sg13g2_inv_4 $ with XPB
.ends clock_gen
