* StrongARM comparator with a reference pair and 4-bit capacitive trim
.subckt strongarm INP INN RP RN CLK T3 T2 T1 T0 Q QB VDD VSS

* tail
* 4 um keeps the tail triode drop small, so the pairs get most of the headroom
XMT S CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4

* input pairs
* DP collects INP and RN, DN collects INN and RP, so Q = 1 when INP - INN > RP - RN
* 3 um x 0.2 um each, short for speed, and 0.6 um2 to hold the mismatch offset
XM1 DP INP S VSS sg13_lv_nmos w=3u l=0.2u ng=2
XM2 DN INN S VSS sg13_lv_nmos w=3u l=0.2u ng=2
XM3 DP RN S VSS sg13_lv_nmos w=3u l=0.2u ng=2
XM4 DN RP S VSS sg13_lv_nmos w=3u l=0.2u ng=2

* regenerative core
XM5 OL OR DP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6 OR OL DN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM7 OL OR VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XM8 OR OL VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* reset
* minimum width, because reset has the whole low half of the clock
XM9 OL CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 OR CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM11 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM12 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* trim
* Each bit moves its PMOS gate capacitor between DP and DN, so the load on each
* side stays constant and the steps stay even. Capacitance on DP raises the
* threshold. XBDN is always on and XBDP always off, which centres code 0.
XTI3 T3B T3 VDD VSS sg13g2_inv_1
XTI2 T2B T2 VDD VSS sg13g2_inv_1
XTI1 T1B T1 VDD VSS sg13g2_inv_1
XTI0 T0B T0 VDD VSS sg13g2_inv_1
XCP3 DP T3 DP VDD sg13_lv_pmos w=1.2u l=0.235u ng=4
XCN3 DN T3B DN VDD sg13_lv_pmos w=1.2u l=0.235u ng=4
XCP2 DP T2B DP VDD sg13_lv_pmos w=0.6u l=0.235u ng=2
XCN2 DN T2 DN VDD sg13_lv_pmos w=0.6u l=0.235u ng=2
XCP1 DP T1B DP VDD sg13_lv_pmos w=0.3u l=0.235u
XCN1 DN T1 DN VDD sg13_lv_pmos w=0.3u l=0.235u
XCP0 DP T0B DP VDD sg13_lv_pmos w=0.15u l=0.235u
XCN0 DN T0 DN VDD sg13_lv_pmos w=0.15u l=0.235u
XBDP DP VDD DP VDD sg13_lv_pmos w=0.15u l=0.235u
XBDN DN VSS DN VDD sg13_lv_pmos w=0.15u l=0.235u

* output latch
* Q is cleared while CLK is low and set only by a fresh decision, so an undecided
* comparator reads Q = 0. Q and QB hold while CLK stays high.
XIC CLKN CLK VDD VSS sg13g2_inv_1
XIL SL OL VDD VSS sg13g2_inv_1
XIR SR OR VDD VSS sg13g2_inv_1
XNQ Q SR QB CLKN VDD VSS sg13g2_nor3_1
XNQB QB SL Q VDD VSS sg13g2_nor2_1
.ends strongarm
