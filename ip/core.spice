* Charge-transfer core: capacitors, ramps, detectors, phase latches, preset
.subckt core XP XN BSPA BSPB BSNA BSNB BAP BAN OUTP OUTN PHI2 PRESET CODEB E2 PL PH VBN VBNC VBP VBPC VBNF VBPF
+ VBND VDD VSS

* capacitors
XCAPS XP XN BSPA BSPB BSNA BSNB BAP BAN VSS caps

* ramps
XRC OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS ramp_coarse
XRF OUTP OUTN EF EFB E2 VBPF VBPC VBNF VBNC VDD VSS ramp_fine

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
XLC STARTC TRIPC PHI2B EC ECB DONEC ARMC VDD VSS phase_latch
XLF STARTC TRIPF PHI2B EF EFB DONEF ARMF VDD VSS phase_latch

* phase control
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_2 $ PHI2B to both latches, the E2 gate and ENC
* CODEB is high whenever PHI2 is low, because the sub-ADC's outputs are closed then, so one inverter
* starts both latches. A NOR with PHI2B took 0.35 ns to rise into this load at ss_cold.
XS1 STARTC CODEB VDD VSS sg13g2_inv_8 $ drives both latches' START and 40 fF of wiring
* The coarse detector is enabled from the end of the PRESET pulse, when the sub-ADC opens its outputs, to the
* coarse crossing. Its output rests at not crossed while it is off, and X is well below its trip
* point when it comes on.
XN1 ENC PHI2B PRESET DONEC VDD VSS sg13g2_nor3_1 $ minimum, ENC drives one 4 um gate

* E2
* E2 falls once the armed fine latch has stopped its source (ARMF and EFB high), two gates after the
* trip, and never on the stale trip, because ARMF stays low until the detector has read not crossed.
* The ramp has stopped by then, so E2's own delay costs only margin before PHI2 falls.
XE2A E2 ARMF E2S VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ with XE2B, pulls the next stage's 50 fF of switch gates down
XE2B E2S EFB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ as XE2A
XE2C E2 PHI2B VSS VSS sg13_lv_nmos w=2u l=0.13u $ holds E2 low outside PHI2
XE2D E2P PHI2B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ raises E2 with PHI2, in series with XE2E
XE2E E2 ARMF E2P VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ ARMF is low from PHI2 rising until the fine latch arms
XE2F E2 EFB E2P VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as XE2E

* preset switches
* OUT is preset to PL and PH, just outside the residue range, rather than to the rails. That shortens the
* coarse swing and keeps the residue common mode off the supply. The switches close with PRESET at the
* sampling edge and stay closed during PHI2 until the code has arrived (CODEB low), which is just before
* the ramps start. The next stage's top plates settle on their bias while its bottom plates are held, so
* OUT, and with it the start of the coarse ramp, no longer depends on the residue before.
* PRESETDB falls with PRESET and rises one gate after CODEB falls, so both switches are open by the time
* the ramps start, three gates after CODEB.
XMP1 PRESETDB PRESET VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ asserts the preset at the sampling edge, not timed
XMP2 PRESETDB PHI2 PN VSS sg13_lv_nmos w=2u l=0.13u $ holds it through PHI2 with XMP3
XMP3 PN CODEB VSS VSS sg13_lv_nmos w=2u l=0.13u $ as XMP2
XMP4 PU PRESET VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ with XMP6, releases the 40 um PMOS switch one gate after the code
XMP5 PRESETDB PHI2 PU VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ releases outside PHI2
XMP6 PRESETDB CODEB PU VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ as XMP4
XI4 PRESETD PRESETDB VDD VSS sg13g2_inv_8 $ drives the 20 um NMOS preset switch
XMPN OUTP PRESETD PL VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=10 $ 20 um, about 40 ohm near 0.2 V
XMPP OUTN PRESETDB PH VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=20 $ 40 um, about 40 ohm near 0.9 V

* wire loads of the drawn core
* Wiring of the core-level nets as the drawn core's extraction measured it. STARTC carries what DONEC
* carried before, because it too runs from the coarse side to the fine latch, and ARMF takes DONEF's
* former route to the E2 gate and its wiring. These go when the extraction replaces the schematic in the
* stage benches.
CWSTART STARTC VSS 40f
CWDONEC DONEC VSS 20f
CWTRIPC TRIPC VSS 19f
CWEC EC VSS 25f
CWECB ECB VSS 14f
CWEF EF VSS 31f
CWEFB EFB VSS 23f
CWEFX EF EFB 4f
CWARMF ARMF VSS 22f
CWENC ENC VSS 19f
CWPHI2B PHI2B VSS 51f
CWPRESETD PRESETD VSS 10f
CWPRESETDB PRESETDB VSS 9f
.ends core
