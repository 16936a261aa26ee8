* Fine zero-crossing detector, two R-loaded stages into a mirror stage and an inverter pair
.subckt zcd_fine XP XN TRIPF VBN VBNC VDD VSS

* The detector stays on through the whole period. A tail switched at PHI2 kicked the bias line,
* which then recovered over about 10 ns, so the trip point moved with the time of the crossing.

* first stage
* the larger load on ON is the built-in offset. It trips the detector early by the fine overshoot
XM1 OP XP T1 VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=48 $ 48 fingers in moderate inversion, gm for the noise
XM2 ON XN T1 VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=48 $ matches XM1
XR3 VDD OP VSS rppd w=1u l=4u b=0 $ about 1.1 kohm, gain near 3 with a pole near 5 GHz
XR4 VDD ON VSS rppd w=1u l=6.3u b=0 $ longer by the built-in offset
XM5 T1 VBNC S1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=15 $ cascode at 10 uA/um, keeps the tail node off the bias line
XM6 S1 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=60 $ 60 units of 5 uA, 300 uA

* second stage
XM7 OP2 ON T2 VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=16 $ 16 fingers, light load on the first stage
XM8 ON2 OP T2 VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=16 $ matches XM7
XR9 VDD OP2 VSS rppd w=1u l=5u b=0 $ about 1.3 kohm
XR10 VDD ON2 VSS rppd w=1u l=5u b=0 $ matches XR9
XM12 T2 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=24 $ 24 units, 120 uA

* mirror stage
XM13 M ON2 T3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8 $ 8 fingers
XM14 G OP2 T3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8 $ matches XM13
XM15 G G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4 $ mirror diode
XM16 M G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=4 $ matches XM15
XM18 T3 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=12 $ 12 units, 60 uA

* output
* TRIPF is high once X is below the trip point
XM19 MB M VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XM20 MB M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
XM21 TRIPF MB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS
XM22 TRIPF MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
.ends zcd_fine
