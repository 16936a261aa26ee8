* Bottom-plate sampling switches, reference switches and C_A transfer switches
.subckt sampler INP INN REFP REFN VCMX XP XN BSP BSN BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL VDD VSS

* complementary phases
XI1 phi1_b PHI1 VDD VSS sg13g2_inv_4 $ drives the discharge gates and 60 fF of balance capacitors
XI2 phi1e_b PHI1E VDD VSS sg13g2_inv_8 $ drives 80 um of top-plate PMOS gates
XI3 phi2_b PHI2 VDD VSS sg13g2_inv_8 $ drives 80 um of C_A PMOS gates

* input tracking
* One bootstrapped gate a side (boot_p, boot_n) holds both NMOS switches about 0.8 VDD above the input.
* A TG reaches several kohm at mid-supply at ss_cold, and its resistance peaks at mid-scale.
* The boost capacitor top (cbt_p, cbt_n) rises to VIN + 0.8 VDD in PHI1, so the PMOS on it sit in
* an n-well tied to that node, and a cascode keeps the discharge NMOS within VDD.
XBP1 cbb_p phi1_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ empties the boost capacitor bottom in PHI2
XBP2 VDD boot_p cbt_p cbt_p sg13_lv_pmos w=2u l=0.13u ng=1 $ refills 250 fF to VDD within PHI2
XBP3 cbt_p gate_p boot_p cbt_p sg13_lv_pmos w=4u l=0.13u ng=1 $ lifts about 60 fF of switch gates in tens of ps
XBP4 cbb_p boot_p INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ puts the capacitor bottom on the input
XBP5 boot_p VDD disc_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ cascode, its drain reaches VIN + 0.8 VDD
XBP6 disc_p phi1_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ opens the switches well before PHI2
XBP7 gate_p PHI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds XBP3 off outside PHI1
XBP8 gate_p PHI1 cbb_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ turns XBP3 on at the PHI1 edge
XCBP cbt_p cbb_p cap_cmim w=13u l=13u $ 250 fF, four times the gate load, so VGS is about 0.8 VDD
XBN1 cbb_n phi1_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XBN2 VDD boot_n cbt_n cbt_n sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of side P
XBN3 cbt_n gate_n boot_n cbt_n sg13_lv_pmos w=4u l=0.13u ng=1 $ mirror of side P
XBN4 cbb_n boot_n INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XBN5 boot_n VDD disc_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XBN6 disc_n phi1_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XBN7 gate_n PHI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of side P
XBN8 gate_n PHI1 cbb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of side P
XCBN cbt_n cbb_n cap_cmim w=13u l=13u $ mirror of side P
XNSP INP boot_p BSP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 110 ohm at tt and 176 at ss_cold, within 10 % over the swing
XNAP INP boot_p BAP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ same as the C_S switch
XNSN INN boot_n BSN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ mirror of side P
XNAN INN boot_n BAN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ mirror of side P

* turn-off charge balance
* The switches dump their channel charge onto the bottom plates as PHI1 falls, while X floats. For
* D = 0 the shorted C_S plates keep that charge through the transfer, which lowered the common mode
* of X at the crossing, where the NMOS detector pairs are slower. These capacitors put most of it
* back on the edge of phi1_b. The C_A plates get the same so that both branches stay alike.
XKSP phi1_b BSP cap_cmim w=3.16u l=3.16u $ 15 fF, lifts X about 75 mV at tt
XKAP phi1_b BAP cap_cmim w=3.16u l=3.16u $ same as XKSP
XKSN phi1_b BSN cap_cmim w=3.16u l=3.16u $ mirror of side P
XKAN phi1_b BAN cap_cmim w=3.16u l=3.16u $ mirror of side P

* top plates to VCMX
* X sits at VCMX whenever these conduct, so their charge does not depend on the input.
XNXP VCMX PHI1E XP VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ has only 0.38 V at ss_cold, kept small to spare C_X
XPXP VCMX phi1e_b XP VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 330 ohm with XNXP at ss_cold, 12 time constants in PHI1
XNXN VCMX PHI1E XN VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ mirror of side P
XPXN VCMX phi1e_b XN VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ mirror of side P

* code decode
XDP pos_b PHI2 DH VDD VSS sg13g2_nand2_2 $ D = +1, PMOS gates
XDPI pos pos_b VDD VSS sg13g2_inv_2 $ D = +1, NMOS gates
XDN neg_b PHI2 DL VDD VSS sg13g2_nand2_2 $ D = -1, PMOS gates
XDNI neg neg_b VDD VSS sg13g2_inv_2 $ D = -1, NMOS gates
XDZ no_code DH DL VDD VSS sg13g2_nor2_1 $ minimum
XDZB zero_b PHI2 no_code VDD VSS sg13g2_nand2_2 $ D = 0, PMOS gate
XDZI zero zero_b VDD VSS sg13g2_inv_2 $ D = 0, NMOS gate

* reference switches
* REFP at 0.8 V is passed by PMOS and REFN at 0.4 V by NMOS, each about 250 ohm at tt.
XRPP REFP pos_b BSP VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ 0.4 pF to 0.1 mV within 1.5 ns
XRPN REFN pos BSN VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ same settling, NMOS stronger at 0.4 V
XRNP REFN neg BSP VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ mirror of XRPN
XRNN REFP neg_b BSN VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ mirror of XRPP
XRZN BSP zero BSN VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ D = 0 short, bottom plates near 0.6 V
XRZP BSP zero_b BSN VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ with XRZN

* C_A to the output
XONP BAP PHI2 OUTP VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 0.5 mA coarse current with little drop
XOPP BAP phi2_b OUTP VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ carries the upper half of 0.3 to 0.9 V
XONN BAN PHI2 OUTN VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ mirror of side P
XOPN BAN phi2_b OUTN VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ mirror of side P
.ends sampler
