* Charge-transfer core: capacitors, ramps, detectors, phase latches, preset
.subckt core XP XN BSP BSN BAP BAN OUTP OUTN PHI2 PRESET E2 VBN VBNC VBP VBPC VBNF VBPF VBND VDD VSS

* capacitors
XCAPS XP XN BSP BSN BAP BAN VSS caps

* ramps
XRC OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS ramp_coarse
XRF OUTP OUTN EF EFB VBPF VBPC VBNF VBNC VDD VSS ramp_fine

* detectors
XZC XP XN ENC TRIPC VBN VDD VSS zcd_coarse
XZF XP XN TRIPF VBND VBNC VDD VSS zcd_fine

* phase latches
* the fine phase starts when the coarse one is done, and both are forced off when PHI2 falls
XLC STARTC TRIPC PHI2B EC ECB DONEC VDD VSS phase_latch
XLF DONEC TRIPF PHI2B EF EFB DONEF VDD VSS phase_latch

* phase control
* STARTC rises when PRESET falls. SEEN waits for PRESET, so the gap between the PHI2 and PRESET edges cannot start a coarse phase
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_2 $ PHI2B to both latches and the E2 gate
XI2 PRESETB PRESET VDD VSS sg13g2_inv_2 $ PRESETB to the start logic and the preset drivers
XN3 SEEN PRESETB SEENB VDD VSS sg13g2_nand2_2 $ double drive, so the latch sets within the short preset pulse at ss_cold
XN4 SEENB PHI2 SEEN VDD VSS sg13g2_nand2_2 $ as XN3
XA1 STARTC PHI2 PRESETB SEEN VDD VSS sg13g2_and3_2 $ double drive for both latches
XN1 ENC PHI2B DONEC VDD VSS sg13g2_nor2_1 $ minimum, ENC drives one 16 um gate
* E2 falls one gate after the fine latch sets, and never on the stale trip. Every gate between the
* trip and E2 adds its delay times the fine slope to the held residue, so E2 comes straight from the NOR.
XN2 E2 PHI2B DONEF VDD VSS sg13g2_nor2_2 $ double drive for the next stage's top-plate switches

* preset switches
* about 40 ohm each, so OUT and the C_A bottom plates reach the rails within the 0.3 ns preset
XI3 PRESETD PRESETB VDD VSS sg13g2_inv_4 $ drives the 20 um NMOS preset switch
XI4 PRESETDB PRESETD VDD VSS sg13g2_inv_8 $ drives the 40 um PMOS preset switch
XMPN OUTP PRESETD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10 $ 20 um, about 40 ohm
XMPP OUTN PRESETDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=20 $ 40 um, about 40 ohm

.ends core
