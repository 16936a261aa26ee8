* Next stage's sampling network at half scale, bench side
.subckt next_stage OUTP OUTN PHI2 E2 VCM NBP NBN NTP NTN VDD VSS

* bottom plates track OUT in PHI2
* A second stage of a zero-crossing pipeline tracks a ramp, not a settled level, so its input
* switches are sized for lag rather than for kT/C: about 100 ohm against its 400 fF a side. The
* stage's own C_A output TG is scaled from these.
XI1 PHI2B PHI2 VDD VSS sg13g2_inv_8
XNSP OUTP PHI2 NBP VSS sg13_lv_nmos w=24u l=0.13u ng=8
XPSP OUTP PHI2B NBP VDD sg13_lv_pmos w=48u l=0.13u ng=16
XNSN OUTN PHI2 NBN VSS sg13_lv_nmos w=24u l=0.13u ng=8
XPSN OUTN PHI2B NBN VDD sg13_lv_pmos w=48u l=0.13u ng=16

* C_S' + C_A', 200 fF each
XCP NBP NTP cap_cmim w=11.55u l=11.55u m=2
XCN NBN NTN cap_cmim w=11.55u l=11.55u m=2

* top plates, opened by E2
* 32 um, about 150 ohm at 0.6 V, the same share of the branch as the stage's reference switches take in its C_A branch
XNTP NTP E2 VCM VSS sg13_lv_nmos w=32u l=0.13u ng=8
XNTN NTN E2 VCM VSS sg13_lv_nmos w=32u l=0.13u ng=8
.ends next_stage
