* Range detector, four StrongARMs on the residue at +-Vref/4 and +-Vref/2, latched on PHI1
.subckt range_detector OUTP OUTN TAP2 TAP3 TAP5 TAP6 STROBE2 PHI1 RH RL FH FL VDD VSS

* comparators
* The residue sits on the signal pair and the tap difference on the reference pair. RL and FL
* swap the residue nodes, so each Q reads "beyond its threshold".
XRH OUTP OUTN TAP5 TAP3 STROBE2 VDD VSS VSS VSS VSS rh_d rhb VDD VSS strongarm
XRL OUTN OUTP TAP5 TAP3 STROBE2 VDD VSS VSS VSS VSS rl_d rlb VDD VSS strongarm
XFH OUTP OUTN TAP6 TAP2 STROBE2 VDD VSS VSS VSS VSS fh_d fhb VDD VSS strongarm
XFL OUTN OUTP TAP6 TAP2 STROBE2 VDD VSS VSS VSS VSS fl_d flb VDD VSS strongarm

* flag latches
* The comparators reset as STROBE2 falls, two gates after PHI1, so the latches close on PHI1 itself
* and hold each flag until PHI1 rises again, across the CLK rise at which the calibration engine
* takes it.
XLRH RH rh_d PHI1 VDD VSS sg13g2_dlhq_1 $ smallest kit latch, drives only the pin
XLRL RL rl_d PHI1 VDD VSS sg13g2_dlhq_1 $ as XLRH
XLFH FH fh_d PHI1 VDD VSS sg13g2_dlhq_1 $ as XLRH
XLFL FL fl_d PHI1 VDD VSS sg13g2_dlhq_1 $ as XLRH
.ends range_detector
