* Next stage's sampling network at half scale, bench side
.subckt next_stage OUTP OUTN PHI2 E2 VCM NBP NBN NTP NTN VDD VSS

* bottom plates track OUT in PHI2
* half of the stage's own input gates, as for a half-scale stage, so the plates lag a ramp of OUT by about 20 mV
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_4
XNSP OUTP PHI2 NBP VSS sg13_lv_nmos w=12u l=0.13u ng=4
XPSP OUTP PHI2B NBP VDD sg13_lv_pmos w=24u l=0.13u ng=8
XNSN OUTN PHI2 NBN VSS sg13_lv_nmos w=12u l=0.13u ng=4
XPSN OUTN PHI2B NBN VDD sg13_lv_pmos w=24u l=0.13u ng=8

* C_S' + C_A', 200 fF each
XCP NBP NTP cap_cmim w=11.55u l=11.55u m=2
XCN NBN NTN cap_cmim w=11.55u l=11.55u m=2

* top plates, opened by E2
* 16 um, about 300 ohm at 0.6 V, so the top plates settle to VCM within the transfer phase
XNTP NTP E2 VCM VSS sg13_lv_nmos w=16u l=0.13u ng=4
XNTN NTN E2 VCM VSS sg13_lv_nmos w=16u l=0.13u ng=4
.ends next_stage
