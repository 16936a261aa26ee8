* StrongARM comparator with a reference pair and 4-bit capacitive trim
.subckt strongarm INP INN RP RN CLK HELPB T3 T2 T1 T0 Q QB VDD VSS

* tail
XMT S CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ twice the width of one pair, so the tail drop stays small

* input pairs
* DP collects INP and RN, DN collects INN and RP, so Q is high when INP - INN > RP - RN
XM1 DP INP S VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ 1.6 um2 each for a 3-sigma offset near 25 mV
XM2 DN INN S VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ as XM1
XM3 DP RN S VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ as XM1
XM4 DN RP S VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ as XM1

* latch
XM5 OL OR DP VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ regeneration in about 20 ps per e-fold at tt
XM6 OR OL DN VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ as XM5
XM7 OL OR VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ holds the decided state while CLK is high
XM8 OR OL VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as XM7

* regeneration help
* At 1.08 V and -20 C the latch nodes of an undecided comparator settle near 0.53 V, where both
* cross-coupled pairs sit near their thresholds, and they split at only about 0.17 ns per e-fold, so
* an input a few microvolts from the threshold decided over a nanosecond late. With HELPB low these
* two sources feed both nodes from the full supply, the nodes settle higher, and the NMOS pair, now
* well on, splits them at 40 to 60 ps per e-fold. The sub-ADC holds HELPB low only while the
* comparator is undecided, so they carry no current once it has decided; HELPB at VDD removes them.
XH1 OL HELPB VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ 24 uA at ss_cold, 33 uA at tt into VDD/2, against the 0.84 mA the tail takes at 0.1 V
XH2 OR HELPB VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ as XH1, matched so the threshold stays put

* reset
XR1 OL CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset has the whole low half of the clock
XR2 OR CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XR1
XR3 DP CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ charges the trim capacitors to VDD every cycle
XR4 DN CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XR3

* trim
* Each capacitor is an NMOS gate that is inverted only while its bit is low. Every unit is the
* same 0.3 um x 0.185 um finger, and DP carries the same 4 + 2 + 1 + 1 split on T3 that DN carries
* on T2, T1, T0 and an always-on unit. At code 0 both nodes see identical devices at identical
* bias, so the threshold is centred at every corner, and DP - DN is the code in units.
XC3A T3 DP T3 VSS sg13_lv_nmos w=1.2u l=0.185u ng=4 $ with XC3B to XC3D, eight units for the sign bit
XC3B T3 DP T3 VSS sg13_lv_nmos w=0.6u l=0.185u ng=2 $ mirrors XC1
XC3C T3 DP T3 VSS sg13_lv_nmos w=0.3u l=0.185u $ mirrors XC0
XC3D T3 DP T3 VSS sg13_lv_nmos w=0.3u l=0.185u $ mirrors XCF
XC2 T2 DN T2 VSS sg13_lv_nmos w=1.2u l=0.185u ng=4 $ four units, about 8 mV a unit
XC1 T1 DN T1 VSS sg13_lv_nmos w=0.6u l=0.185u ng=2 $ two units
XC0 T0 DN T0 VSS sg13_lv_nmos w=0.3u l=0.185u $ one unit
XCF VSS DN VSS VSS sg13_lv_nmos w=0.3u l=0.185u $ always on, so code -1 (all bits high) leaves DN one unit heavier

* outputs
* Q and QB are plain inverters of the latch nodes, so both read 0 until a decision and both
* hold until CLK falls.
XQ Q OL VDD VSS sg13g2_inv_1 $ light load on OL
XQB QB OR VDD VSS sg13g2_inv_1 $ matches the load of XQ
.ends strongarm
