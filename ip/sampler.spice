* Bottom-plate sampling switches, reference switches and C_A transfer switches
.subckt sampler INP INN REFP REFN VCMX XP XN BSPA BSPB BSNA BSNB BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL DZ
+ VDD VSS

* complementary phases
XI1 phi1_b PHI1 VDD VSS sg13g2_inv_4 $ drives the discharge gates and 60 fF of balance capacitors
XI2 phi1e_b PHI1E VDD VSS sg13g2_inv_8 $ drives 80 um of top-plate PMOS gates
XI3 phi2_b PHI2 VDD VSS sg13g2_inv_2 $ drives only the boost discharge gates of the C_A switches

* input tracking
* One bootstrapped gate a side (boot_p, boot_n) holds both NMOS switches about 0.8 VDD above the input.
* A TG reaches several kohm at mid-supply at ss_cold, and its resistance peaks at mid-scale.
* The boost capacitor top (cbt_p, cbt_n) rises to VIN + 0.8 VDD in PHI1, so the PMOS on it sit in
* an n-well tied to that node, and a cascode keeps the discharge NMOS within VDD.
XBP1 cbb_p PHI2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ empties the boost capacitor bottom in PHI2, once XBP4 is off
XBP2 VDD boot_p cbt_p cbt_p sg13_lv_pmos w=2u l=0.13u ng=1 $ refills 250 fF to VDD within PHI2
XBP3 cbt_p gate_p boot_p cbt_p sg13_lv_pmos w=4u l=0.13u ng=1 $ lifts about 60 fF of switch gates in tens of ps
XBP4 cbb_p boot_p INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ puts the capacitor bottom on the input
XBP5 boot_p VDD disc_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ cascode, its drain reaches VIN + 0.8 VDD
XBP6 disc_p phi1_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ opens the switches well before PHI2
XBP7 gate_p PHI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds XBP3 off outside PHI1
XBP8 gate_p PHI1 cbb_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ turns XBP3 on at the PHI1 edge
XCBP cbt_p cbb_p cap_cmim w=13u l=13u $ 250 fF, four times the gate load, so VGS is about 0.8 VDD
XBN1 cbb_n PHI2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XBN2 VDD boot_n cbt_n cbt_n sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of side P
XBN3 cbt_n gate_n boot_n cbt_n sg13_lv_pmos w=4u l=0.13u ng=1 $ mirror of side P
XBN4 cbb_n boot_n INN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
XBN5 boot_n VDD disc_n VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XBN6 disc_n phi1_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ mirror of side P
XBN7 gate_n PHI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of side P
XBN8 gate_n PHI1 cbb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of side P
XCBN cbt_n cbb_n cap_cmim w=13u l=13u $ mirror of side P
XNSPA INP boot_p BSPA VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ half of C_S, 220 ohm at tt and 350 at ss_cold, within 10 % over the swing
XNSPB INP boot_p BSPB VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ as XNSPA
XNAP INP boot_p BAP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ twice the C_S half switch for twice the capacitance
XNSNA INN boot_n BSNA VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ mirror of side P
XNSNB INN boot_n BSNB VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ mirror of side P
XNAN INN boot_n BAN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ mirror of side P

* turn-off charge balance
* The switches dump their channel charge onto the bottom plates as PHI1 falls, while X floats, and
* the C_S plates float on through the preset. These capacitors put most of it back on the edge of
* phi1_b, so X does not sink in common mode, where the NMOS detector pairs are slower.
XKSPA phi1_b BSPA cap_cmim w=2.235u l=2.235u $ 7.5 fF, half of the C_A plate's
XKSPB phi1_b BSPB cap_cmim w=2.235u l=2.235u $ as XKSPA
XKAP phi1_b BAP cap_cmim w=3.16u l=3.16u $ 15 fF, lifts X about 75 mV at tt
XKSNA phi1_b BSNA cap_cmim w=2.235u l=2.235u $ mirror of side P
XKSNB phi1_b BSNB cap_cmim w=2.235u l=2.235u $ mirror of side P
XKAN phi1_b BAN cap_cmim w=3.16u l=3.16u $ mirror of side P

* top plates to VCMX
* X sits at VCMX whenever these conduct, so their charge does not depend on the input.
XNXP VCMX PHI1E XP VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ has only 0.38 V at ss_cold, kept small to spare C_X
XPXP VCMX phi1e_b XP VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 330 ohm with XNXP at ss_cold, 12 time constants in PHI1
XNXN VCMX PHI1E XN VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ mirror of side P
XPXN VCMX phi1e_b XN VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ mirror of side P

* code decode
* DH, DL and DZ come one-hot from the sub-ADC, all low until the preset ends, so each switch closes
* once and opens as PHI2 ends. Each C_S half has one REFP PMOS and one REFN NMOS. D = +1 puts both
* halves of side P on REFP, D = 0 puts half A on REFP and half B on REFN, so every code drives C_S
* through the same switches and the ramps' drop across them is the same for all three codes.
XGA up_a_n DH DZ VDD VSS sg13g2_nor2_1 $ P half A on REFP, N half B on REFN
XGAI up_a up_a_n VDD VSS sg13g2_inv_4 $ NMOS gate of N half B, and XGAB
XGAB up_a_b up_a VDD VSS sg13g2_inv_8 $ PMOS gate of P half A
XGB dn_a_n DL DZ VDD VSS sg13g2_nor2_1 $ N half A on REFP, P half B on REFN
XGBI dn_a dn_a_n VDD VSS sg13g2_inv_4 $ NMOS gate of P half B, and XGBB
XGBB dn_a_b dn_a VDD VSS sg13g2_inv_8 $ PMOS gate of N half A
XGH pos_n DH VDD VSS sg13g2_inv_2 $ D = +1 alone
XGHI pos pos_n VDD VSS sg13g2_inv_4 $ NMOS gate of N half A, and XGHB
XGHB pos_b pos VDD VSS sg13g2_inv_8 $ PMOS gate of P half B
XGL neg_n DL VDD VSS sg13g2_inv_2 $ D = -1 alone
XGLI neg neg_n VDD VSS sg13g2_inv_4 $ NMOS gate of P half A, and XGLB
XGLB neg_b neg VDD VSS sg13g2_inv_8 $ PMOS gate of N half B

* reference switches
* REFP at 0.8 V is passed by PMOS and REFN at 0.4 V by NMOS. The C_S current of the ramps flows
* through them, and their drop rides on X until the ramp stops, so they are sized for the size of
* that step rather than for settling: about 200 ohm a half at tt, 100 ohm for a whole C_S.
XRPPA REFP up_a_b BSPA VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ half of the former 48 um whole-plate switch
XRPPB REFP pos_b BSPB VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ as XRPPA
XRNPA REFN neg BSPA VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ NMOS stronger at 0.4 V, half the PMOS width
XRNPB REFN dn_a BSPB VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ as XRNPA
XRPNA REFP dn_a_b BSNA VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ mirror of XRPPA
XRPNB REFP neg_b BSNB VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ mirror of XRPPB
XRNNA REFN pos BSNA VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ mirror of XRNPA
XRNNB REFN up_a BSNB VSS sg13_lv_nmos w=12u l=0.13u ng=3 $ mirror of XRNPB

* C_A to the output
* X crosses when the C_A bottom plate, not OUT, reaches its value, while the next stage holds what its
* own switch passes. Both are bootstrapped NMOS of one shape, and C_A in series with C_S is half of the
* next stage's 400 fF, so a switch of half its width gives both branches one time constant, and their
* lags and relaxations after the coarse ramp cancel over the output range. The boost circuit is the
* input's with the phases swapped, its capacitor bottom on OUT, so the gate follows OUT through the preset.
* The capacitor bottom is emptied in PHI1, not from phi2_b. While the gate falls XCP4 still conducts,
* and grounding the bottom then pulled OUT down by 0.35 V and shrank the residue on it by a fifth.
XCP1 cab_p PHI1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ empties the boost capacitor bottom in PHI1, once XCP4 is off
XCP2 VDD aboot_p cat_p cat_p sg13_lv_pmos w=2u l=0.13u ng=1 $ refills 250 fF to VDD within PHI1
XCP3 cat_p agate_p aboot_p cat_p sg13_lv_pmos w=4u l=0.13u ng=1 $ lifts the switch gates in tens of ps
XCP4 cab_p aboot_p OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ puts the capacitor bottom on OUT
XCP5 aboot_p VDD adisc_p VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ cascode, its drain reaches OUT + VDD
XCP6 adisc_p phi2_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ opens the switch as PHI2 falls
XCP7 agate_p PHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ holds XCP3 off outside PHI2
XCP8 agate_p PHI2 cab_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ turns XCP3 on at the PHI2 edge
XCCP cat_p cab_p cap_cmim w=13u l=13u $ 250 fF against about 30 fF of gates
XCN1 cab_n PHI1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ mirror of side P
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
