* Sub-ADC, two trimmed StrongARMs at +-Vref/4
.subckt sub_adc INP INN TAP3 TAP5 STROBE1 PHI2 TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0 DH DL VDD VSS

* comparators
* The lower comparator has its signal inputs swapped, so its Q is a fresh "below
* -100 mV" decision. A positive TRIML code therefore moves its threshold down.
XCH INP INN TAP5 TAP3 STROBE1 TRIMH3 TRIMH2 TRIMH1 TRIMH0 QH QBH VDD VSS strongarm
XCL INN INP TAP5 TAP3 STROBE1 TRIML3 TRIML2 TRIML1 TRIML0 QL QBL VDD VSS strongarm

* code gating
* DL also needs QBH, so DH = DL = 1 can never be latched
XAL DLN QL QBH VDD VSS sg13g2_and2_1

* code registers
XFH DH PHI2 QH VDD VDD VSS sg13g2_dfrbpq_1
XFL DL PHI2 DLN VDD VDD VSS sg13g2_dfrbpq_1
.ends sub_adc
