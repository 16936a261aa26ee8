* Phase latch, armed once its detector reads not crossed
.subckt phase_latch START TRIP STOP EN ENB DONE ARM VDD VSS

* arm
* the detector may still read crossed from the preset when the phase starts, so a trip counts only after it has read not crossed
XI1 TRIPB TRIP VDD VSS sg13g2_inv_1 $ minimum, keeps the load on TRIP light
XN1 SETARMB START TRIPB VDD VSS sg13g2_nand2_1 $ minimum
XN2 ARM SETARMB ARMB VDD VSS sg13g2_nand2_1 $ minimum, ARM also leaves the cell for the E2 gate
XN3 ARMB START ARM VDD VSS sg13g2_nand2_1 $ minimum

* done, cleared while START is low
XN4 SETDONEB ARM TRIP VDD VSS sg13g2_nand2_2 $ double drive, sets DONE soon after the trip
XN5 DONE SETDONEB DONEB VDD VSS sg13g2_nand2_2 $ double drive, DONE holds the phase off and disables the coarse detector
XN6 DONEB START DONE VDD VSS sg13g2_nand2_1 $ minimum

* off while not started, stopped or done
* OFF falls on the start path, so the stack is twice the former 3 um a device
XI2 STOPB STOP VDD VSS sg13g2_inv_1 $ minimum, STOP moves only at PHI2 edges
XMFS OFF START SF1 VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ 6 um a device, the stack of three pulls OFF down like a 2 um NMOS
XMFT SF1 STOPB SF2 VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ as XMFS
XMFD SF2 DONEB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 $ as XMFS
XMFSP OFF START VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, OFF rises only at a stop, after the trip or when START falls
XMFTP OFF STOPB VDD VDD sg13_lv_pmos w=1u l=0.13u $ as XMFSP
XMFDP OFF DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u $ as XMFSP

* enable
* EN is one AOI gate, so a trip reaches the NMOS switches one gate after the detector, and DONE holds the phase off once the detector recovers
XMET EN TRIP SE VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ 6 um, with XMEA about the pull-down of a 3 um inverter into 35 fF of switch gates
XMEA SE ARM VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 $ as XMET
XMEO EN OFF VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds EN low when stopped or done, no race to win
XMEOP SP OFF VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 $ 12 um, three times XMETP, so the series pair pulls EN up fast when the phase starts
XMEAP EN ARM SP VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as XMETP, carries the start alone when TRIP is stale
XMETP EN TRIP SP VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 4 um, carries the start once ARM has set, half of XMET's load on TRIP

* switch drive
* ENB follows EN through one inverter, so the P and N switches of a ramp turn within one gate of each other
XI3 ENB EN VDD VSS sg13g2_inv_4 $ drives the PMOS switches
.ends phase_latch
