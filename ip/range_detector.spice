* Range detector, four StrongARMs on the residue with sampled-capacitor thresholds
.subckt range_detector OUTP OUTN TAP2 TAP3 TAP4 TAP5 TAP6 STROBE2 RH RL FH FL VDD VSS

* phases
* STROBE2 low: gates held at TAP4 while the plates follow the residue.
* STROBE2 high: gates released first, plates moved to the taps after PLATE
* rises, and the StrongARMs fire on FIRE about 1 ns later, once the taps have
* recovered from the plate charge. The flags are registered on TAKE,
* three delay cells after FIRE, because the decision takes about 0.8 ns.
XIS0 SAMPLEN STROBE2 VDD VSS sg13g2_inv_1
XIS1 SAMPLE SAMPLEN VDD VSS sg13g2_inv_1
XBP PLATE SAMPLE VDD VSS sg13g2_buf_1
XIP PLATEN PLATE VDD VSS sg13g2_inv_1
XD1 FIRE1 PLATE VDD VSS sg13g2_dlygate4sd3_1
XD2 FIRE FIRE1 VDD VSS sg13g2_dlygate4sd3_1
XD3 TAKE1 FIRE VDD VSS sg13g2_dlygate4sd3_1
XD4 TAKE2 TAKE1 VDD VSS sg13g2_dlygate4sd3_1
XD5 TAKE TAKE2 VDD VSS sg13g2_dlygate4sd3_1

* rh, residue above +100 mV
XRH OUTP OUTN TAP5 TAP3 TAP4 SAMPLE SAMPLEN PLATE PLATEN FIRE TAKE RH VDD VSS range_slice
* rl, residue below -100 mV, residue nodes swapped
XRL OUTN OUTP TAP5 TAP3 TAP4 SAMPLE SAMPLEN PLATE PLATEN FIRE TAKE RL VDD VSS range_slice
* fh, residue above +200 mV
XFH OUTP OUTN TAP6 TAP2 TAP4 SAMPLE SAMPLEN PLATE PLATEN FIRE TAKE FH VDD VSS range_slice
* fl, residue below -200 mV, residue nodes swapped
XFL OUTN OUTP TAP6 TAP2 TAP4 SAMPLE SAMPLEN PLATE PLATEN FIRE TAKE FL VDD VSS range_slice
.ends range_detector

* One comparator. The gates store OUTP - TA and OUTN - TB, so the decision is
* on (OUTP - OUTN) - (TA - TB) whatever the residue common mode is.
.subckt range_slice OUTP OUTN TA TB TCM SAMPLE SAMPLEN PLATE PLATEN FIRE TAKE FLAG VDD VSS

* plates
* 0.5 um NMOS with 1 um PMOS, about 25 ps into 15 fF
XNAO PA PLATEN OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XPAO PA PLATE OUTP VDD sg13_lv_pmos w=1u l=0.13u
XNAT PA PLATE TA VSS sg13_lv_nmos w=0.5u l=0.13u
XPAT PA PLATEN TA VDD sg13_lv_pmos w=1u l=0.13u
XNBO PB PLATEN OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
XPBO PB PLATE OUTN VDD sg13_lv_pmos w=1u l=0.13u
XNBT PB PLATE TB VSS sg13_lv_nmos w=0.5u l=0.13u
XPBT PB PLATEN TB VDD sg13_lv_pmos w=1u l=0.13u

* sampling capacitors
* 15 fF against about 7 fF of StrongARM gate, which adds 60 fF to each residue node
XCA GA PA cap_cmim w=3.16u l=3.16u
XCB GB PB cap_cmim w=3.16u l=3.16u

* gate hold
XNGA GA SAMPLEN TCM VSS sg13_lv_nmos w=0.3u l=0.13u
XPGA GA SAMPLE TCM VDD sg13_lv_pmos w=0.6u l=0.13u
XNGB GB SAMPLEN TCM VSS sg13_lv_nmos w=0.3u l=0.13u
XPGB GB SAMPLE TCM VDD sg13_lv_pmos w=0.6u l=0.13u

* comparator
* reference pair off, because the threshold is already in the gate charge
XSA GB GA VSS VSS FIRE VSS VSS VSS VSS DECIDE DECIDEB VDD VSS strongarm

* flag register
* taken one delay cell after FIRE, so the flag holds until the next decision
XFF FLAG TAKE DECIDE VDD VDD VSS sg13g2_dfrbpq_1

.ends range_slice
