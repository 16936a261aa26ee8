* Range detector, four StrongARMs on the residue at +-Vref/4 and +-Vref/2
.subckt range_detector OUTP OUTN TAP2 TAP3 TAP5 TAP6 STROBE2 RH RL FH FL VDD VSS

* comparators
* The residue sits on the signal pair and the tap difference on the reference pair. RL and FL
* swap the residue nodes, so each Q reads "beyond its threshold". The flags are valid from the
* decision until STROBE2 falls as PHI2 rises again.
XRH OUTP OUTN TAP5 TAP3 STROBE2 VDD VSS VSS VSS VSS RH RHB VDD VSS strongarm
XRL OUTN OUTP TAP5 TAP3 STROBE2 VDD VSS VSS VSS VSS RL RLB VDD VSS strongarm
XFH OUTP OUTN TAP6 TAP2 STROBE2 VDD VSS VSS VSS VSS FH FHB VDD VSS strongarm
XFL OUTN OUTP TAP6 TAP2 STROBE2 VDD VSS VSS VSS VSS FL FLB VDD VSS strongarm
.ends range_detector
