* Non-overlapping clock phases, strobe and preset pulse from CLK
.subckt clock_gen CLK PHI1 PHI1E PHI2 PRESET STROBE1 VDD VSS

* clock taps
XK1 clk_b CLK VDD VSS sg13g2_inv_4 $ drives two RCs, two taps and the PHI1E gate
XK2 clk_buf clk_b VDD VSS sg13g2_inv_2 $ light load
XK3 late_b clk_buf VDD VSS sg13g2_inv_1 $ holds PHI1 two stages behind PHI1E
XK4 clk_pre clk_b VDD VSS sg13g2_inv_1 $ a tap of its own for the preset gate, so PHI1 and STROBE1 keep their timing

* PHI2 start and end
* PHI2 rises on the short RC after CLK falls and falls on the long RC after CLK rises, so it lasts
* CLK low plus the difference. The delays are RCs because the kit gates are 2.3x slower at ss_cold
* than at ff_hot, while rppd and cap_cmim move about 1.4x. Note that the NOR sensing the slow RC
* edges still adds a gate-like part, about 0.2 ns at ss_cold.
XRS clk_b start VSS rppd w=0.5u l=9u b=0 $ about 4.8 kohm, with XCS and the XRP ladder sets the PHI1-to-PHI2 gap
XCS start VSS cap_cmim w=3.5u l=3.5u $ 18 fF
XRL clk_b stop VSS rppd w=0.5u l=26u b=0 $ about 13.5 kohm, PHI2 at least 5.7 ns and tracking at least 3.35 ns at ss_cold
XCL stop VSS cap_cmim w=5u l=5u $ 37.5 fF, PHI2 outlasts CLK low by about 0.8 ns at ss_cold
XN2 act2_b start stop VDD VSS sg13g2_nor2_2 $ strongest NOR, senses the slow edges

* PHI2
XP2A act2 act2_b VDD VSS sg13g2_inv_4 $ light load on the NOR
XP2B drive2_b act2 VDD VSS sg13g2_inv_8 $ taper x4 toward the driver
XP2C PHI2 drive2_b VDD VSS sg13g2_inv_16 $ with XP2D, 340 fF in under 100 ps at tt
XP2D PHI2 drive2_b VDD VSS sg13g2_inv_16 $ with XP2C

* PHI1 enable
* The enable follows act2_b through an RC, so PHI1 and PHI1E rise only after PHI2 has fallen,
* whatever the CLK duty cycle.
XRG act2_b enable VSS rppd w=0.5u l=12u b=0 $ about 6.3 kohm, at least 80 ps of gap at ff_hot
XCG enable VSS cap_cmim w=3u l=3u $ 13.5 fF
XG enable_b enable VDD VSS sg13g2_inv_2 $ drives the PHI1 and PHI1E gates

* PHI1, CLK high and enabled
XP1 act1 late_b enable_b VDD VSS sg13g2_nor2_2 $ strongest NOR, its rise sets PHI1 tracking
XP1A drive1_b act1 VDD VSS sg13g2_inv_8 $ taper x2.5 toward the driver
XP1B PHI1 drive1_b VDD VSS sg13g2_inv_16 $ with XP1C, 200 fF in under 100 ps at tt
XP1C PHI1 drive1_b VDD VSS sg13g2_inv_4 $ with XP1B
XS1 STROBE1 PHI1 VDD VSS sg13g2_inv_4 $ 30 fF, sharp strobe edge

* PHI1E, the sampling edge
XE sample clk_b enable_b VDD VSS sg13g2_nor2_2 $ short path from CLK to the sampling edge
XEA sample_b sample VDD VSS sg13g2_inv_4 $ taper x2 toward the driver
XEB PHI1E sample_b VDD VSS sg13g2_inv_8 $ 100 fF in under 100 ps at tt

* preset pulse
* The pulse starts at the sampling edge, so OUT is on its levels before PHI2 closes the C_A and
* next-stage switches onto it, and the preset has the whole of that gap and the comparators' decision
* time to settle OUT, the C_A bottom plates and the next stage's capacitors. It ends when a second RC
* stage behind the PHI2 start node trips a NOR of the same kind as XN2, which is when the sub-ADC
* opens its outputs. Both NORs then see edges of similar slope, so their slow-edge delays mostly
* cancel and the end follows the passives. CLK high blocks the NOR, so no second pulse comes when
* PHI2 ends.
XRP start hold VSS rppd w=0.5u l=31u b=0 $ about 16.1 kohm, ends the pulse 0.7 ns after STROBE1 at ss_cold, when the sub-ADC opens its outputs
XCP hold VSS cap_cmim w=3u l=3u $ 13.5 fF
XH hold_b hold CLK VDD VSS sg13g2_nor2_2 $ same cell and input as XN2
XHA hold_a hold_b VDD VSS sg13g2_inv_2 $ sharp edge for the pulse gate
XPG pulse clk_pre hold_a VDD VSS sg13g2_nor2_2 $ starts on CLK falling, two gates behind it
XPA pulse_b pulse VDD VSS sg13g2_inv_4 $ taper x4 toward the driver
XPB PRESET pulse_b VDD VSS sg13g2_inv_16 $ 150 fF in under 100 ps at tt
.ends clock_gen
