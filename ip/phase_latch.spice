* Phase latch, armed once its detector reads not crossed
.subckt phase_latch START TRIP STOP EN ENB DONE VDD VSS

* arm
* the detector may still read crossed from the preset when the phase starts, so a trip counts only after it has read not crossed
XI1 TRIPB TRIP VDD VSS sg13g2_inv_1
XN1 SETARMB START TRIPB VDD VSS sg13g2_nand2_1
XN2 ARM SETARMB ARMB VDD VSS sg13g2_nand2_1
XN3 ARMB START ARM VDD VSS sg13g2_nand2_1

* done, cleared while START is low
XN4 SETDONEB ARM TRIP VDD VSS sg13g2_nand2_2
XN5 DONE SETDONEB DONEB VDD VSS sg13g2_nand2_1
XN6 DONEB START DONE VDD VSS sg13g2_nand2_1

* enable
* SETDONEB ends the phase two gates after the trip, and DONEB holds it off once the detector recovers
XI2 STOPB STOP VDD VSS sg13g2_inv_1
XN7 ENB0 START STOPB DONEB SETDONEB VDD VSS sg13g2_nand4_1

* switch drive
* EN and ENB come from one chain, so the P and N switches of a ramp turn within one gate of each other
XI3 EN ENB0 VDD VSS sg13g2_inv_4
XI4 ENB EN VDD VSS sg13g2_inv_4
.ends phase_latch
