* Sub-ADC, two trimmed StrongARMs at +-Vref/4 whose decisions are latched as the preset ends
.subckt sub_adc INP INN TAP3 TAP5 STROBE1 PHI1 PHI2 PRESET TRIMH3 TRIMH2 TRIMH1 TRIMH0 TRIML3 TRIML2 TRIML1 TRIML0
+ DH DL DZ VDD VSS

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

* upper decision latch
* A cross-coupled pair, written while PRESET is high and left alone once it falls. QH sets it,
* and QBH or the absence of QH resets it. The reset side is the stronger, so a comparator that
* has not decided, with Q and QB both low or equally part-way up, leaves "not above". The set
* switch sits next to the latch node, because a QH that rises after the preset would otherwise
* share the charge of the floating set node with it.
* A second, stronger pair, off while the preset writes (head on PRESET, tail on preset_b),
* regenerates what the writes left once they open. A comparator that decides just before the preset
* ends leaves both nodes low and nearly equal, because the set pulls one down at once while the other
* rises only through the weak pair, and the weak pair alone took up to 1.1 ns at ss_cold to settle
* from there, so that the code reached the stage too late for its transfer. With the stronger pair
* such a capture still settles slowly, by up to about 0.45 ns at ss_cold (design notes).
XHQ high_qb QH VDD VSS sg13g2_inv_1 $ light load on QH
XHWS above_n PRESET high_set VSS sg13_lv_nmos w=3u l=0.13u $ closes as PRESET falls
XHS high_set QH VSS VSS sg13_lv_nmos w=3u l=0.13u $ as wide as XHWS, so high_set stays near VSS and XHWS closes like a tail
XHR above QBH high_reset VSS sg13_lv_nmos w=3u l=0.13u $ with XHD, outweighs XHS when QH and QBH are equal
XHD above high_qb high_reset VSS sg13_lv_nmos w=0.75u l=0.13u $ resets while QH is low
XHWR high_reset PRESET VSS VSS sg13_lv_nmos w=4u l=0.13u $ closes the reset with the set
XHPA above above_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ weak, so the writes win
XHNA above above_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XHPA
XHPN above_n above VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XHPA
XHNN above_n above VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XHPA
XHKP above above_n high_head VDD sg13_lv_pmos w=1u l=0.13u $ lifts both nodes off VSS and splits them, 2x the weak pair
XHKQ above_n above high_head VDD sg13_lv_pmos w=1u l=0.13u $ as XHKP
XHKH high_head PRESET VDD VDD sg13_lv_pmos w=2u l=0.13u $ twice the pair; off while the preset writes, so the writes fight only the weak pair
XHKN above above_n high_tail VSS sg13_lv_nmos w=2u l=0.13u $ completes the split once the nodes are up, 4x the weak pair
XHKM above_n above high_tail VSS sg13_lv_nmos w=2u l=0.13u $ as XHKN
XHKT high_tail preset_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ twice the pair, on one gate after the head

* lower decision latch
XLQ low_qb QL VDD VSS sg13g2_inv_1 $ as XHQ
XLWS below_n PRESET low_set VSS sg13_lv_nmos w=3u l=0.13u $ as XHWS
XLS low_set QL VSS VSS sg13_lv_nmos w=3u l=0.13u $ as XHS
XLR below QBL low_reset VSS sg13_lv_nmos w=3u l=0.13u $ as XHR
XLD below low_qb low_reset VSS sg13_lv_nmos w=0.75u l=0.13u $ as XHD
XLWR low_reset PRESET VSS VSS sg13_lv_nmos w=4u l=0.13u $ as XHWR
XLPA below below_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XHPA
XLNA below below_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XHNA
XLPN below_n below VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XHPN
XLNN below_n below VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XHNN
XLKP below below_n low_head VDD sg13_lv_pmos w=1u l=0.13u $ as XHKP
XLKQ below_n below low_head VDD sg13_lv_pmos w=1u l=0.13u $ as XHKP
XLKH low_head PRESET VDD VDD sg13_lv_pmos w=2u l=0.13u $ as XHKH
XLKN below below_n low_tail VSS sg13_lv_nmos w=2u l=0.13u $ as XHKN
XLKM below_n below low_tail VSS sg13_lv_nmos w=2u l=0.13u $ as XHKN
XLKT low_tail preset_b VSS VSS sg13_lv_nmos w=4u l=0.13u $ as XHKT

* latch readout
* Each node is read by an inverter whose NMOS source is the other node of the same latch, so a
* readout pulls low only once the two nodes are a threshold apart. A latch still settling when
* the outputs open leaves both its readouts high, and no output moves until it has settled.
XFHN high_n above above_n VSS sg13_lv_nmos w=1u l=0.13u $ sinks into the latch node held low
XFHP high_n above VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ only holds the readout high
XFNN not_high_n above_n above VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFNP not_high_n above_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP
XFLN low_n below below_n VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFLP low_n below VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP
XFMN not_low_n below_n below VSS sg13_lv_nmos w=1u l=0.13u $ as XFHN
XFMP not_low_n below_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XFHP

* output enable
* EN_B falls two gates after PRESET, which gives a write that ended with the preset time to settle
* and reach the readouts. ARMED is set only through preset_b, so a PHI2 edge that leads PRESET
* cannot open the outputs, and PHI2 itself closes them. PHI1 is not needed inside.
XPB preset_b PRESET VDD VSS sg13g2_inv_4 $ drives the enable stack and ARMED
XAS armed preset_b armed_b VDD VSS sg13g2_nand2_1 $ set while PRESET is high
XAR armed_b PHI2 armed VDD VSS sg13g2_nand2_1 $ cleared while PHI2 is low
XEN1 en_b preset_b en_mid1 VSS sg13_lv_nmos w=6u l=0.13u $ the capture edge, next to the output
XEN2 en_mid1 armed en_mid2 VSS sg13_lv_nmos w=6u l=0.13u $ as XEN1
XEN3 en_mid2 PHI2 VSS VSS sg13_lv_nmos w=6u l=0.13u $ as XEN1
XEP1 en_b preset_b VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds EN_B through the preset
XEP2 en_b armed VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds EN_B from PHI2 rising until ARMED
XEP3 en_b PHI2 VDD VDD sg13_lv_pmos w=8u l=0.13u $ the release edge

* outputs
* NOR gates with EN_B next to the output. DL also needs "not above", so at most one output is high.
XDHP1 dh_mid high_n VDD VDD sg13_lv_pmos w=3u l=0.13u $ on well before the capture
XDHP2 DH en_b dh_mid VDD sg13_lv_pmos w=3u l=0.13u $ the capture edge, next to the output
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
