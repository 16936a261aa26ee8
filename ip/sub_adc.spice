* Sub-ADC, two trimmed StrongARMs at +-Vref/4 whose decisions reach the outputs once the preset has ended
.subckt sub_adc INP INN TAP3 TAP5 STROBE1 PHI1 PHI2 PRESET TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ DH DL DZ VDD VSS

* comparators
* The lower comparator has its signal inputs swapped, so its Q is a fresh "below -100 mV"
* decision and a positive TRIML code moves its threshold down.
XCH INP INN TAP5 TAP3 STROBE1 help_high_b TRIMH3 TRIMH2 TRIMH1 TRIMH0 QH QBH VDD VSS strongarm
XCL INN INP TAP5 TAP3 STROBE1 help_low_b TRIML3 TRIML2 TRIML1 TRIML0 QL QBL VDD VSS strongarm

* reference decoupling
* The four reference gates kick both taps down by about 30 mV as STROBE1 rises, while the
* signal gates sit behind the 50 ohm source. The reference pair then runs at a lower common mode
* than the signal pair and the threshold fell by 12 mV at tt. With 1 pF on each tap the two
* kicks about balance, so code 0 sits at 100 mV without a tuned device.
XCT3 TAP3 VSS cap_cmim w=25.8u l=25.8u $ 1 pF, holds the tap kick near the kick on the inputs
XCT5 TAP5 VSS cap_cmim w=25.8u l=25.8u $ as XCT3

* latch readout
* The comparators hold their decisions while STROBE1 is high, through PHI2, so the code is read
* from them directly and nothing captures it. Each output of a comparator is read by an inverter
* whose NMOS source is the comparator's other output, so a readout pulls low only once Q and QB are
* a threshold apart. Q and QB rise together while a comparator integrates, which leaves both of its
* readouts high, so a comparator that decides late moves one output once, when it decides, and no
* output moves before.
XFHN high_n QH QBH VSS sg13_lv_nmos w=1u l=0.13u $ sinks into QBH, which the comparator holds low once it decides
XFHP high_n QH VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ only holds the readout high
XFNN not_high_n QBH QH VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFNP not_high_n QBH VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP
XFLN low_n QL QBL VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFLP low_n QL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP
XFMN not_low_n QBL QL VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFMP not_low_n QBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP

* regeneration help
* Each comparator's help sources are on while both of its readouts are high, from the reset until
* it has decided, and off once one readout has fallen.
XHH help_high_b high_n not_high_n VDD VSS sg13g2_nand2_1 $ light load on the readouts
XHL help_low_b low_n not_low_n VDD VSS sg13g2_nand2_1 $ as XHH

* output enable
* EN_B falls two gates after PRESET, so no output rises before the preset has ended, and a comparator
* that has decided by then reaches its output at once. ARMED is set only through preset_b, so a PHI2 edge that leads PRESET
* cannot open the outputs, and PHI2 itself closes them. PHI1 is not needed inside.
XPB preset_b PRESET VDD VSS sg13g2_inv_4 $ drives the enable stack and ARMED
XAS armed preset_b armed_b VDD VSS sg13g2_nand2_1 $ set while PRESET is high
XAR armed_b PHI2 armed VDD VSS sg13g2_nand2_1 $ cleared while PHI2 is low
XEN1 en_b preset_b en_mid1 VSS sg13_lv_nmos w=6u l=0.13u $ the enable edge, next to the output
XEN2 en_mid1 armed en_mid2 VSS sg13_lv_nmos w=6u l=0.13u $ as XEN1
XEN3 en_mid2 PHI2 VSS VSS sg13_lv_nmos w=6u l=0.13u $ as XEN1
XEP1 en_b preset_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds EN_B through the preset
XEP2 en_b armed VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds EN_B from PHI2 rising until ARMED
XEP3 en_b PHI2 VDD VDD sg13_lv_pmos w=8u l=0.13u $ the release edge

* outputs
* NOR gates with EN_B next to the output. DL also needs "not above", so at most one output is high.
XDHP1 dh_mid high_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ on before the enable, unless its comparator decides late
XDHP2 DH en_b dh_mid VDD sg13_lv_pmos w=3u l=0.13u $ the enable edge, next to the output
XDHN1 DH high_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ only holds DH low
XDHN2 DH en_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ the release edge
XDLP1 dl_mid1 low_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP1
XDLP2 dl_mid2 not_high_n dl_mid1 VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP1
XDLP3 DL en_b dl_mid2 VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP2
XDLN1 DL low_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XDHN1
XDLN2 DL not_high_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XDHN1
XDLN3 DL en_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XDHN2
XDZP1 dz_mid1 not_high_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP1
XDZP2 dz_mid2 not_low_n dz_mid1 VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP1
XDZP3 DZ en_b dz_mid2 VDD sg13_lv_pmos w=3u l=0.13u $ as XDHP2
XDZN1 DZ not_high_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XDHN1
XDZN2 DZ not_low_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XDHN1
XDZN3 DZ en_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XDHN2
.ends sub_adc
