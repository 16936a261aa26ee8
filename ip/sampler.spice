* Bottom-plate sampling switches, reference switches and C_A transfer switches
.subckt sampler INP INN REFP REFN VCMX VMID XP XN BSP BSN BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL VDD VSS

* complementary phases
XI1 phi1_b PHI1 VDD VSS sg13g2_inv_4 $ drives the discharge gates and 60 fF of balance capacitors
XI2 phi1e_b PHI1E VDD VSS sg13g2_inv_8 $ drives 80 um of top-plate PMOS gates
XI3 phi2_b PHI2 VDD VSS sg13g2_inv_2 $ drives only the boost discharge gates of the C_A switches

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
* Each code drives 24 um of NMOS and 48 um of PMOS gates, so the PMOS gates get an inverter of their own
XDP pos_n PHI2 DH VDD VSS sg13g2_nand2_2 $ D = +1
XDPI pos pos_n VDD VSS sg13g2_inv_4 $ D = +1, NMOS gates
XDPB pos_b pos VDD VSS sg13g2_inv_8 $ D = +1, PMOS gates
XDN neg_n PHI2 DL VDD VSS sg13g2_nand2_2 $ D = -1
XDNI neg neg_n VDD VSS sg13g2_inv_4 $ D = -1, NMOS gates
XDNB neg_b neg VDD VSS sg13g2_inv_8 $ D = -1, PMOS gates
XDZ no_code DH DL VDD VSS sg13g2_nor2_1 $ minimum
XDZB zero_n PHI2 no_code VDD VSS sg13g2_nand2_2 $ D = 0
XDZI zero zero_n VDD VSS sg13g2_inv_4 $ D = 0, NMOS gate
XDZC zero_b zero VDD VSS sg13g2_inv_8 $ D = 0, PMOS gate

* reference switches
* REFP at 0.8 V is passed by PMOS and REFN at 0.4 V by NMOS. The C_S current of the coarse ramp
* flows through them, and their drop rides on X until the ramp stops, so they are sized for the
* size of that step rather than for settling: about 100 ohm at tt.
XRPP REFP pos_b BSP VDD sg13_lv_pmos w=48u l=0.13u ng=12 $ three times the settling width
XRPN REFN pos BSN VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ NMOS stronger at 0.4 V
XRNP REFN neg BSP VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ mirror of XRPN
XRNN REFP neg_b BSN VDD sg13_lv_pmos w=48u l=0.13u ng=12 $ mirror of XRPP
XRZN BSP zero BSN VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ D = 0 short, bottom plates near 0.6 V
XRZP BSP zero_b BSN VDD sg13_lv_pmos w=48u l=0.13u ng=12 $ with XRZN
* The short alone leaves the plates' common mode to whatever charge the input switches left,
* which moved the common mode of X at the crossing and with it the D = 0 residue by up to
* 2 mV from one conversion to the next at ss_cold. Two small switches tie it to VMID (0.6 V).
XRMP BSP zero VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ carries only common-mode charge, the short carries the current
XRMN BSN zero VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as XRMP

* C_A to the output
* X crosses when the C_A bottom plate, not OUT, reaches its value, while the next stage holds what its
* own switch passes. Both are bootstrapped NMOS of one shape, and C_A in series with C_S is half of the
* next stage's 400 fF, so a switch of half its width gives both branches one time constant, and their
* lags and relaxations after the coarse ramp cancel over the output range. The boost circuit is the
* input's with the phases swapped, its capacitor bottom on OUT, so the gate follows OUT through the preset.
XCP1 cab_p phi2_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ empties the boost capacitor bottom in PHI1
XCP2 VDD aboot_p cat_p cat_p sg13_lv_pmos w=2u l=0.13u ng=1 $ refills 250 fF to VDD within PHI1
XCP3 cat_p agate_p aboot_p cat_p sg13_lv_pmos w=4u l=0.13u ng=1 $ lifts the switch gates in tens of ps
XCP4 cab_p aboot_p OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ puts the capacitor bottom on OUT
XCP5 aboot_p VDD adisc_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ cascode, its drain reaches OUT + VDD
XCP6 adisc_p phi2_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ opens the switch as PHI2 falls
XCP7 agate_p PHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds XCP3 off outside PHI2
XCP8 agate_p PHI2 cab_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ turns XCP3 on at the PHI2 edge
XCCP cat_p cab_p cap_cmim w=13u l=13u $ 250 fF against about 30 fF of gates
XCN1 cab_n phi2_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XCN2 VDD aboot_n cat_n cat_n sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of side P
XCN3 cat_n agate_n aboot_n cat_n sg13_lv_pmos w=4u l=0.13u ng=1 $ mirror of side P
XCN4 cab_n aboot_n OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XCN5 aboot_n VDD adisc_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XCN6 adisc_n phi2_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XCN7 agate_n PHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of side P
XCN8 agate_n PHI2 cab_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of side P
XCCN cat_n cab_n cap_cmim w=13u l=13u $ mirror of side P
XONP OUTP aboot_p BAP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ half the next stage's 20 um switch
XONN OUTN aboot_n BAN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ mirror of side P
.ends sampler
