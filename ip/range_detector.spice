* Range detector, four comparators on the residue at +-Vref/4 and +-Vref/2

* Single-pair StrongARM. Q is high when INP > INN, valid from the decision until CLK falls.
.subckt range_comparator INP INN CLK Q VDD VSS
XMT S CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ twice the pair width, little tail drop
XM1 DP INP S VSS sg13_lv_nmos w=2u l=0.4u ng=2 $ 0.8 um2, the largest gate that keeps the series load on OUT near 20 fF
XM2 DN INN S VSS sg13_lv_nmos w=2u l=0.4u ng=2 $ as XM1
XM5 OL OR DP VSS sg13_lv_nmos w=1u l=0.13u ng=2 $ regeneration well inside a nanosecond at ss_cold
XM6 OR OL DN VSS sg13_lv_nmos w=1u l=0.13u ng=2 $ as XM5
XM7 OL OR VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the decision while CLK is high
XM8 OR OL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XM7
XR1 OL CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset has the whole of PHI2
XR2 OR CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XR1
XR3 DP CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XR1
XR4 DN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XR1
XQ Q OL VDD VSS sg13g2_inv_1 $ light load on OL
XQB QB OR VDD VSS sg13g2_inv_1 $ matches the load of XQ
.ends range_comparator

.subckt range_detector OUTP OUTN TAP2 TAP3 TAP5 TAP6 STROBE2 RH RL FH FL VDD VSS
* TAP3 and TAP6 are no longer used. The ports stay so that the stage netlist is unchanged.

* phases from STROBE2
* STROBE2 rises as PHI2 falls. EVAL moves the step nodes to their evaluation taps, FIRE clocks
* the comparators once they have settled, and RESET comes after every decision and ends well
* before PHI2 rises. OUT itself is free during PHI1, because the next stage already holds the
* residue and every switch that meets OUT is open.
XD1 late1 STROBE2 VDD VSS sg13g2_dlygate4sd3_1 $ XD1 to XD4, 1.9 ns at tt and 2.4 ns at ss_cold, past the decisions
XD2 late2 late1 VDD VSS sg13g2_dlygate4sd3_1
XD3 late3 late2 VDD VSS sg13g2_dlygate4sd3_1
XD4 start late3 VDD VSS sg13g2_dlygate4sd3_1
XD5 late5 start VDD VSS sg13g2_dlygate4sd3_1 $ XD5 to XD10, a 2 ns reset that ends 1.5 ns (tt) and 0.6 ns (ss_cold) before PHI2 rises
XD6 late6 late5 VDD VSS sg13g2_dlygate4sd3_1
XD7 late7 late6 VDD VSS sg13g2_dlygate4sd3_1
XD8 late8 late7 VDD VSS sg13g2_dlygate4sd3_1
XD9 late9 late8 VDD VSS sg13g2_dlygate4sd3_1
XD10 stop late9 VDD VSS sg13g2_dlygate4sd3_1
XF1 fire1 STROBE2 VDD VSS sg13g2_dlygate4sd3_1 $ with XF2, about 0.75 ns for the step nodes to settle, 1 ns at ss_cold
XF2 fire2 fire1 VDD VSS sg13g2_dlygate4sd3_1
XF3 FIRE fire2 VDD VSS sg13g2_buf_4 $ four tails
XI1 start_b start VDD VSS sg13g2_inv_1
XI2 stop_b stop VDD VSS sg13g2_inv_1
XE1 eval_n STROBE2 start_b VDD VSS sg13g2_nand2_1
XE2 EVAL eval_n VDD VSS sg13g2_inv_4 $ 16 um of step-switch gate
XE3 EVAL_B EVAL VDD VSS sg13g2_inv_4 $ 32 um of step-switch gate
XG1 RESET_B start stop_b VDD VSS sg13g2_nand2_1 $ eight small gate-reset switches
XG2 RESET RESET_B VDD VSS sg13g2_inv_4 $ later than RESET_B, so the gates are held before OUT and the step nodes let go
XG3 RESET_BD RESET VDD VSS sg13g2_inv_4

* OUT clamp
* Both OUT nodes are pulled to VDD while the gate charge is taken, so only the change of OUT
* after the reset reaches the comparators. A mid-supply switch between OUTP and OUTN was tried
* first, but at ss_cold both of its devices are near threshold and it left 50 mV. The preset
* pulls OUTP down from VDD at the start of PHI2 in any case.
XCOP OUTP RESET_BD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ about 1 kohm at ss_cold, 250 fF to 0.1 mV of VDD within the reset
XCON OUTN RESET_BD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as XCOP

* step nodes
* STEPA goes from TAP5 to TAP2 and STEPB from TAP2 to TAP5, so each comparator's gates see a
* differential step of 0.3 V through its step capacitors. Between the reset and STROBE2 both
* nodes float, so OUT sees only capacitors while PHI2 is high.
XNA1 STEPA RESET TAP5 VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ with XPA1 about 1 kohm at ss_cold, PMOS twice the NMOS so 0.5 and 0.65 V pass alike
XPA1 STEPA RESET_BD TAP5 VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as XNA1
XNA2 STEPA EVAL TAP2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as XNA1, settles 50 fF before FIRE
XPA2 STEPA EVAL_B TAP2 VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as XNA1
XNB1 STEPB RESET TAP2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as XNA1
XPB1 STEPB RESET_BD TAP2 VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as XNA1
XNB2 STEPB EVAL TAP5 VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ as XNA2
XPB2 STEPB EVAL_B TAP5 VDD sg13_lv_pmos w=16u l=0.13u ng=8 $ as XNA2

* comparators
* Each gate hangs on OUT through its coupling capacitor and on a step node through its step
* capacitor, and is reset to VDD while OUTP = OUTN = VDD. The gate charge is kept from then on, so the
* comparator trips where the coupling and step charges cancel: Vres = 0.3 V x Cstep / Ccouple,
* a capacitor ratio, whatever the common mode of OUT or of the gates. RL and FL take OUTN on
* their positive gate, so each Q reads "beyond its threshold".
XRH GRHP GRHN FIRE RH VDD VSS range_comparator
XRL GRLP GRLN FIRE RL VDD VSS range_comparator
XFH GFHP GFHN FIRE FH VDD VSS range_comparator
XFL GFLP GFLN FIRE FL VDD VSS range_comparator

* coupling capacitors, 20 fF
XCRHP OUTP GRHP cap_cmim w=3.65u l=3.65u $ about half of a step on OUT reaches the gate, and the series load stays near 5 fF
XCRHN OUTN GRHN cap_cmim w=3.65u l=3.65u $ as XCRHP
XCRLP OUTN GRLP cap_cmim w=3.65u l=3.65u $ as XCRHP
XCRLN OUTP GRLN cap_cmim w=3.65u l=3.65u $ as XCRHP
XCFHP OUTP GFHP cap_cmim w=3.65u l=3.65u $ as XCRHP
XCFHN OUTN GFHN cap_cmim w=3.65u l=3.65u $ as XCRHP
XCFLP OUTN GFLP cap_cmim w=3.65u l=3.65u $ as XCRHP
XCFLN OUTP GFLN cap_cmim w=3.65u l=3.65u $ as XCRHP

* step capacitors, a third of the coupling capacitor for Vref/4 and two thirds for Vref/2
XSRHP STEPA GRHP cap_cmim w=2.105u l=2.11u $ 6.7 fF, 0.3 V x 1/3 = 100 mV
XSRHN STEPB GRHN cap_cmim w=2.105u l=2.11u $ as XSRHP
XSRLP STEPA GRLP cap_cmim w=2.105u l=2.11u $ as XSRHP
XSRLN STEPB GRLN cap_cmim w=2.105u l=2.11u $ as XSRHP
XSFHP STEPA GFHP cap_cmim w=2.98u l=2.98u $ 13.3 fF, 0.3 V x 2/3 = 200 mV
XSFHN STEPB GFHN cap_cmim w=2.98u l=2.98u $ as XSFHP
XSFLP STEPA GFLP cap_cmim w=2.98u l=2.98u $ as XSFHP
XSFLN STEPB GFLN cap_cmim w=2.98u l=2.98u $ as XSFHP

* gate reset to VDD
* With OUT and the gates both at VDD at the reset, a gate never rises above VDD, so the reset
* switch's junction never conducts, and it sits near VDD - 0.3 V at the decision.
XGRHP GRHP RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ full gate drive, 30 fF in well under the reset
XGRHN GRHN RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGRLP GRLP RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGRLN GRLN RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGFHP GFHP RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGFHN GFHN RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGFLP GFLP RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
XGFLN GFLN RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XGRHP
.ends range_detector
