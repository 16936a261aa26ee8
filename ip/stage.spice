* BOORZA stage, top level
.subckt stage INP INN REFP REFN IBIAS CLK TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ OUTP OUTN E2 PHI2 PHI1 DH DL RH RL FH FL VDD VSS

* clocks, references, bias
XCLK CLK PHI1 PHI1E PHI2 PRESET STROBE1 VDD VSS clock_gen
XLAD REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VCMX VSS ladder
XLEV PH PL VDD VSS preset_levels
XBIAS IBIAS VBN VBNC VBP VBPC VBNF VBPF VBND VDD VSS bias

* sampling and sub-ADC
XSAMP INP INN REFP REFN VCMX XP XN BSPA BSPB BSNA BSNB BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL DZ VDD VSS sampler
XSUB INP INN TAP3 TAP5 STROBE1 PHI1 PHI2 PRESET TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ DH DL DZ VDD VSS sub_adc

* charge transfer
* CODEB falls once the code is on the plates, which starts the transfer
XCV CODEB DH DL DZ VDD VSS sg13g2_nor3_2 $ its falling edge is the NMOS side, one gate, into the inverter that starts both latches
XCORE XP XN BSPA BSPB BSNA BSNB BAP BAN OUTP OUTN PHI2 PRESET CODEB E2 PL PH VBN VBNC VBP VBPC VBNF VBPF
+ VBND VDD VSS core

* range detector
* Strobed as PHI1 rises. Both ramps stopped at the crossing, and the C_A and next-stage switches are open
* by then, so OUT still holds the residue. A strobe at E2 kicked OUT by a tenth of the residue while the
* next stage's bottom plates still followed it, and about a tenth of that reached its held sample.
XS2A phi1_d PHI1 VDD VSS sg13g2_inv_1 $ light load on PHI1
XS2 STROBE2 phi1_d VDD VSS sg13g2_inv_4 $ four 8 um comparator tails, about 40 fF
XRANGE OUTP OUTN TAP2 TAP3 TAP5 TAP6 STROBE2 PHI1 RH RL FH FL VDD VSS range_detector

* wire loads
* X, OUT and the C_A bottom plates carry what the drawn core's extraction measured on them, until that
* extraction replaces the schematic here. X has 9 fF from side to side, which counts twice.
CWXP XP VSS 51f
CWXN XN VSS 49f
CWXX XP XN 9f
CWBSPA BSPA VSS 5f
CWBSPB BSPB VSS 5f
CWBSNA BSNA VSS 5f
CWBSNB BSNB VSS 5f
CWBAP BAP VSS 30f
CWBAN BAN VSS 31f
CWOP OUTP VSS 45f
CWON OUTN VSS 50f
CWPHI1 PHI1 VSS 30f
CWPHI2 PHI2 VSS 40f
CWPRE PRESET VSS 20f
CWVB VBN VSS 10f
CWS2 STROBE2 VSS 10f
.ends stage
