* Phase latch, armed once its detector reads not crossed
.subckt phase_latch START TRIP STOP EN ENB DONE VDD VSS

* arm
* the detector may still read crossed from the preset when the phase starts, so a trip counts only after it has read not crossed
XI1 TRIPB TRIP VDD VSS sg13g2_inv_1 $ minimum, light load
XN1 SETARMB START TRIPB VDD VSS sg13g2_nand2_1 $ minimum
XN2 ARM SETARMB ARMB VDD VSS sg13g2_nand2_1 $ minimum
XN3 ARMB START ARM VDD VSS sg13g2_nand2_1 $ minimum

* done, cleared while START is low
XN4 SETDONEB ARM TRIP VDD VSS sg13g2_nand2_2 $ double drive, on the critical path
XN5 DONE SETDONEB DONEB VDD VSS sg13g2_nand2_1 $ minimum
XN6 DONEB START DONE VDD VSS sg13g2_nand2_1 $ minimum

* enable
* SETDONEB ends the phase two gates after the trip, and DONEB holds it off once the detector recovers
XI2 STOPB STOP VDD VSS sg13g2_inv_1 $ minimum, STOP moves only at PHI2 edges
XN7 ENB0 START STOPB DONEB SETDONEB VDD VSS sg13g2_nand4_1 $ the one gate between a trip and the switch drive

* switch drive
* EN and ENB come from one chain, so the P and N switches of a ramp turn within one gate of each other
XI3 EN ENB0 VDD VSS sg13g2_inv_4 $ drives the NMOS switches and EN
XI4 ENB EN VDD VSS sg13g2_inv_4 $ drives the PMOS switches
.ends phase_latch
