* Fine zero-crossing detector, R-loaded preamp into a skewed inverter
.subckt zcd_fine XP XN ENF TRIPF VBN VDD VSS

* preamp
* 400 uA and 1.2 kohm loads keep the preamp pole near 3 GHz with a gain of about 3
XM1 OP XP T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=16 $ 16 fingers near weak inversion, most gm for the 200 uA a side
XM2 ON XN T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=16 $ matches XM1
* the larger load on ON is the built-in offset. It trips the detector early by the fine overshoot less the lag of the next stage's sampling switches
XR3 VDD OP VSS rppd w=1u l=4u b=0 $ about 1.1 kohm, output pole near 3 GHz
XR4 VDD ON VSS rppd w=1u l=5.6u b=0 $ longer by the built-in offset, tuned on the stage run at tt
XM5 T1 ENF S1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=2 $ 16 um switch, small drop at 400 uA
XM6 S1 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=80 $ 80 units of 5 uA, 400 uA while enabled

* second stage
XM7 S2 OP T2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=6 $ 6 fingers, light load on the preamp outputs
XM8 G ON T2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=6 $ matches XM7
XM9 G G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=6 $ mirror diode
XM10 S2 G VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=6 $ matches XM9
XM11 T2 ENF S3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 $ enable switch of the second tail
XM12 S3 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=30 $ 30 units, 150 uA

* skewed inverter
* the wide PMOS raises the trip point, so the falling S2 that means crossed gets through first
XM13 TRIPF S2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 4x the NMOS, the skew of the output inverter
XM14 TRIPF S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum
.ends zcd_fine
