* Bottom-plate sampling switches, reference switches and C_A transfer switches
.subckt sampler INP INN REFP REFN VCMX XP XN BSP BSN BAP BAN OUTP OUTN PHI1 PHI1E PHI2 DH DL VDD VSS

* complementary phases
XI1 phi1_b PHI1 VDD VSS sg13g2_inv_8 $ drives 96 um of input PMOS gates
XI2 phi1e_b PHI1E VDD VSS sg13g2_inv_4 $ drives 48 um of top-plate PMOS gates
XI3 phi2_b PHI2 VDD VSS sg13g2_inv_8 $ drives 80 um of C_A PMOS gates

* input tracking
XNSP INP PHI1 BSP VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ TG about 300 ohm at 0.6 V, tt
XPSP INP phi1_b BSP VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ PMOS twice the NMOS to level the TG over 0.4 to 0.8 V
XNAP INP PHI1 BAP VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ same as the C_S gate
XPAP INP phi1_b BAP VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ same as the C_S gate
XNSN INN PHI1 BSN VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ mirror of side P
XPSN INN phi1_b BSN VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ mirror of side P
XNAN INN PHI1 BAN VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ mirror of side P
XPAN INN phi1_b BAN VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ mirror of side P

* top plates to VCMX
* X sits at VCMX whenever these conduct, so their charge does not depend on the input.
XNXP VCMX PHI1E XP VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ carries 0.8 pF, TG about 300 ohm at tt
XPXP VCMX phi1e_b XP VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ the NMOS alone is weak at 0.6 V
XNXN VCMX PHI1E XN VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ mirror of side P
XPXN VCMX phi1e_b XN VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ mirror of side P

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
* X crosses when the C_A bottom plate, not OUT, reaches its value, while the next stage holds what its
* own TG passes. C_A in series with C_S is half of the next stage's 400 fF, so a TG of half its width
* gives both branches one time constant, and their lags and relaxations after the coarse ramp cancel
* over the whole output range.
XONP BAP PHI2 OUTP VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ half the next stage's 24 um NMOS
XOPP BAP phi2_b OUTP VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ half the next stage's 48 um PMOS
XONN BAN PHI2 OUTN VSS sg13_lv_nmos w=12u l=0.13u ng=4 $ mirror of side P
XOPN BAN phi2_b OUTN VDD sg13_lv_pmos w=24u l=0.13u ng=8 $ mirror of side P
.ends sampler
