* Next stage's sampling network at half scale, bench side
.subckt next_stage OUTP OUTN PHI2 PHI1 E2 VCM NBP NBN NTP NTN VDD VSS

* A second stage of a zero-crossing pipeline tracks a ramp, not a settled level, so its input
* switches are sized for lag rather than for kT/C. They are the stage's own bootstrapped NMOS,
* 20 um against 400 fF a side (about 55 ohm at tt), and the stage's C_A output switch is scaled
* from them. The boost circuit is the stage's own, with our PHI2 as its tracking phase and our PHI1 as
* its hold phase, in which its capacitor bottom is emptied once the switch is off.
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_2
XBP1 cbb_p PHI1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBP2 VDD boot_p cbt_p cbt_p sg13_lv_pmos w=2u l=0.13u ng=1
XBP3 cbt_p gate_p boot_p cbt_p sg13_lv_pmos w=4u l=0.13u ng=1
XBP4 cbb_p boot_p OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBP5 boot_p VDD disc_p VSS sg13_lv_nmos w=4u l=0.13u ng=1
XBP6 disc_p PHI2B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XBP7 gate_p PHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBP8 gate_p PHI2 cbb_p VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBP cbt_p cbb_p cap_cmim w=13u l=13u
XBN1 cbb_n PHI1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBN2 VDD boot_n cbt_n cbt_n sg13_lv_pmos w=2u l=0.13u ng=1
XBN3 cbt_n gate_n boot_n cbt_n sg13_lv_pmos w=4u l=0.13u ng=1
XBN4 cbb_n boot_n OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XBN5 boot_n VDD disc_n VSS sg13_lv_nmos w=4u l=0.13u ng=1
XBN6 disc_n PHI2B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XBN7 gate_n PHI2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBN8 gate_n PHI2 cbb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCBN cbt_n cbb_n cap_cmim w=13u l=13u
XNSP OUTP boot_p NBP VSS sg13_lv_nmos w=20u l=0.13u ng=4
XNSN OUTN boot_n NBN VSS sg13_lv_nmos w=20u l=0.13u ng=4

* C_S' + C_A', 200 fF each
XCP NBP NTP cap_cmim w=11.55u l=11.55u m=2
XCN NBN NTN cap_cmim w=11.55u l=11.55u m=2

* top plates, opened by E2
* A TG at the same 0.7 V tap as the stage's top-plate switch. It is wider than a copy scaled to
* 400 fF would be, because it is in series with the bottom-plate switch while the coarse ramp runs:
* a slow branch lags OUT and snaps back when the ramp stops.
XI2 E2B E2 VDD VSS sg13g2_inv_8
XNTP NTP E2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=2
XPTP NTP E2B VCM VDD sg13_lv_pmos w=60u l=0.13u ng=12
XNTN NTN E2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=2
XPTN NTN E2B VCM VDD sg13_lv_pmos w=60u l=0.13u ng=12
.ends next_stage
