* Coarse zero-crossing detector, trips about 20 mV past zero
.subckt zcd_coarse XP XN ENC TRIPC VBN VDD VSS

* input pair
* 8 against 10 unit fingers, with the skewed output inverter, put the static trip near +20 mV
XM1 A XP T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8 $ 8 fingers against XM2, sets the built-in offset
XM2 B XN T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=10 $ 10 fingers, the larger side

* mirror load
XM3 B B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=6 $ mirror diode, 6 um keeps node B near VDD - 0.6 V
XM4 A B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=6 $ matches XM3

* tail
* 320 uA, switched by ENC, because the detector is needed only until the coarse crossing
XM5 T ENC S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=2 $ 16 um switch, about 20 mV of the tail headroom
XM6 S VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=64 $ 64 units of 5 uA, 320 uA while enabled

* output
* A rests high while ENC is low, so TRIPC rests low
XM7 A ENC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, only holds A high while disabled
XM8 TRIPC A VDD VDD sg13_lv_pmos w=2u l=0.13u $ 4x the NMOS, so the trip point sits high on the falling A
XM9 TRIPC A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
.ends zcd_coarse
