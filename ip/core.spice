* Charge-transfer core: capacitors, ramps, detectors, phase latches, preset
.subckt core XP XN BSPA BSPB BSNA BSNB BAP BAN OUTP OUTN PHI2 PRESET CODEB E2 PL PH VBN VBNC VBP VBPC VBNF VBPF
+ VBND VDD VSS

* capacitors
XCAPS XP XN BSPA BSPB BSNA BSNB BAP BAN VSS caps

* ramps
XRC OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS ramp_coarse
XRF OUTP OUTN EF EFB VBPF VBPC VBNF VBNC VDD VSS ramp_fine

* detectors
XZC XP XN ENC TRIPC VBN VDD VSS zcd_coarse
XZF XP XN TRIPF VBND VBNC VDD VSS zcd_fine

* phase latches
* Both phases start once the sub-ADC's code is on the C_S plates (CODEB low), which it gives only after
* its latch has resolved, as the preset ends. A ramp that ran before then moved X with the plates still
* floating, and a late decision next to a threshold then missed its crossing. The fine source runs
* against the coarse one from the same start, so the fine phase is already under way the instant the
* coarse latch stops its source, with no hand-off. The fine latch arms after its detector has seen the
* coarse overshoot, and only stops the fine source.
XLC STARTC TRIPC PHI2B EC ECB DONEC VDD VSS phase_latch
XLF STARTC TRIPF PHI2B EF EFB DONEF VDD VSS phase_latch

* phase control
* SEEN waits for PRESET, so X has been pulled negative before the coarse detector is enabled
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_2 $ PHI2B to both latches, the start gate and the E2 gate
XS1 STARTC PHI2B CODEB VDD VSS sg13g2_nor2_2 $ double drive for both latches
XI2 PRESETB PRESET VDD VSS sg13g2_inv_2 $ PRESETB to the SEEN latch and the preset drivers
XN3 SEEN PRESETB SEENB VDD VSS sg13g2_nand2_2 $ double drive, so the latch sets early in the preset pulse at ss_cold
XN4 SEENB PHI2 SEEN VDD VSS sg13g2_nand2_2 $ as XN3
XN1 ENC SEENB DONEC VDD VSS sg13g2_nor2_1 $ minimum, ENC drives one 4 um gate; on from the preset to the coarse crossing
* E2 falls one gate after the fine latch sets, and never on the stale trip. Every gate between the
* trip and E2 adds its delay times the fine slope to the held residue, so E2 comes straight from the NOR.
XN2 E2 PHI2B DONEF VDD VSS sg13g2_nor2_2 $ double drive for the next stage's top-plate switches

* preset switches
* OUT is preset to PL and PH, just outside the residue range, rather than to the rails. That shortens the
* coarse swing and keeps the residue common mode off the supply. About 40 ohm each, so OUT and the C_A
* bottom plates settle on the levels within the preset pulse.
XI3 PRESETD PRESETB VDD VSS sg13g2_inv_4 $ drives the 20 um NMOS preset switch
XI4 PRESETDB PRESETD VDD VSS sg13g2_inv_8 $ drives the 40 um PMOS preset switch
XMPN OUTP PRESETD PL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10 $ 20 um, about 40 ohm near 0.2 V
XMPP OUTN PRESETDB PH VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=20 $ 40 um, about 40 ohm near 0.9 V

* wire loads of the drawn core
* Wiring of the core-level nets as the drawn core's extraction measured it. STARTC carries what DONEC
* carried before, because it too runs from the coarse side to the fine latch. These go when the
* extraction replaces the schematic in the stage benches.
CWSTART STARTC VSS 40f
CWDONEC DONEC VSS 20f
CWTRIPC TRIPC VSS 19f
CWEC EC VSS 25f
CWECB ECB VSS 14f
CWEF EF VSS 31f
CWEFB EFB VSS 23f
CWEFX EF EFB 4f
CWDONEF DONEF VSS 22f
CWENC ENC VSS 19f
CWPHI2B PHI2B VSS 51f
CWPRESETB PRESETB VSS 15f
CWPRESETD PRESETD VSS 10f
CWPRESETDB PRESETDB VSS 9f
.ends core
