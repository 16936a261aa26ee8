* Sub-ADC, two trimmed StrongARMs at +-Vref/4 with code registers
.subckt sub_adc INP INN TAP3 TAP5 STROBE1 PHI1 PRESET TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0 DH DL VDD VSS

* comparators
* The lower comparator has its signal inputs swapped, so its Q is a fresh "below -100 mV"
* decision and a positive TRIML code moves its threshold down.
XCH INP INN TAP5 TAP3 STROBE1 TRIMH3 TRIMH2 TRIMH1 TRIMH0 QH QBH VDD VSS strongarm
XCL INN INP TAP5 TAP3 STROBE1 TRIML3 TRIML2 TRIML1 TRIML0 QL QBL VDD VSS strongarm

* reference decoupling
* The four reference gates kick both taps down by about 30 mV as STROBE1 rises, while the
* signal gates sit behind the 50 ohm source. The reference pair then runs at a lower common mode
* than the signal pair and the threshold fell by 12 mV at tt. With 1 pF on each tap the two
* kicks about balance, so code 0 sits at 100 mV without a tuned device.
XCT3 TAP3 VSS cap_cmim w=25.8u l=25.8u $ 1 pF, holds the tap kick near the kick on the inputs
XCT5 TAP5 VSS cap_cmim w=25.8u l=25.8u $ as XCT3

* window
* OPEN is precharged while PHI1 is high, discharged by PRESET and left low until the next PHI1.
* The code nodes can only discharge while OPEN or PRESET is high, so a decision counts until
* PRESET falls and a later one is ignored. STROBE1 is the inverse of PHI1 and does the clearing,
* so PHI1 itself is not connected.
XWP OPEN STROBE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ precharge has the whole of PHI1
XWN OPEN PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ about 30 ps, well inside the PRESET pulse
XWA WIN OPEN VSS VSS sg13_lv_nmos w=1u l=0.13u $ in series with the code pull-downs
XWB WIN PRESET VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XWA

* code nodes
* Precharged while PHI1 is high, which clears DH and DL. DL also needs QBH, so DH and DL are
* never both high.
XPH XH STROBE1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ precharge has the whole of PHI1
XNH XH QH WIN VSS sg13_lv_nmos w=1u l=0.13u $ DH follows QH in about 30 ps
XKH XH DH VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, loses to XNH by 10x
XIH DH XH VDD VSS sg13g2_inv_1 $ drives the reference switch gates
XPL XL STROBE1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XPH
XNL XL QL SL VSS sg13_lv_nmos w=1u l=0.13u $ as XNH
XNB SL QBH WIN VSS sg13_lv_nmos w=1u l=0.13u $ as XNH
XKL XL DL VDD VDD sg13_lv_pmos w=0.15u l=0.5u $ as XKH
XIL DL XL VDD VSS sg13g2_inv_1 $ as XIH
.ends sub_adc
