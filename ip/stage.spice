* BOORZA stage, top level
.subckt stage INP INN REFP REFN IBIAS CLK TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ OUTP OUTN E2 PHI2 DH DL RH RL FH FL VDD VSS

* clocks, references, bias
XCLK CLK PHI1 PHI1E PHI2 PRESET STROBE1 STROBE2 VDD VSS clock_gen
XLAD REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VCMX VSS ladder
XBIAS IBIAS VBN VBNC VBP VBPC VBNF VBPF VBND VDD VSS bias

* sampling and sub-ADC
XSAMP INP INN REFP REFN VCMX TAP4 XP XN BSP BSN BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL VDD VSS sampler
XSUB INP INN TAP3 TAP5 STROBE1 PHI1 PRESET TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0 DH DL VDD VSS sub_adc

* charge transfer
XCORE XP XN BSP BSN BAP BAN OUTP OUTN PHI2 PRESET E2 VBN VBNC VBP VBPC VBNF VBPF VBND VDD VSS core

* range detector
XRANGE OUTP OUTN TAP2 TAP3 TAP5 TAP6 STROBE2 RH RL FH FL VDD VSS range_detector

* wire loads
* the core's own loads on X and OUT sit here (OUT 25 of the 45 fF), because the core is drawn and LVS takes no ideal capacitor
CWXP XP VSS 8f
CWXN XN VSS 8f
CWBSP BSP VSS 10f
CWBSN BSN VSS 10f
CWBAP BAP VSS 10f
CWBAN BAN VSS 10f
CWOP OUTP VSS 45f
CWON OUTN VSS 45f
CWPHI1 PHI1 VSS 30f
CWPHI2 PHI2 VSS 40f
CWPRE PRESET VSS 20f
CWVB VBN VSS 10f
.ends stage
