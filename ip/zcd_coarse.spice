* Coarse zero-crossing detector, built-in offset before zero
.subckt zcd_coarse XP XN ENC TRIPC VBN VDD VSS

* input pair
* The 17:14 finger ratio is the built-in offset and puts the static trip near -40 mV. L = 0.3 um because
* the short NMOS has a much higher threshold, and the tail needs the headroom at ss_cold.
XM1 A XP T VSS sg13_lv_nmos w=17u l=0.3u ng=17 $ 17 fingers of 1 um on the XP side, sets the offset against XM2
XM2 B XN T VSS sg13_lv_nmos w=14u l=0.3u ng=14 $ 14 fingers of 1 um, moderate inversion at 240 uA

* mirror load
XM3 B B VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5 $ mirror diode, 10 um keeps B near VDD - 0.6 V at 240 uA
XM4 A B VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5 $ matches XM3

* tail
* 480 uA, switched by ENC, because the detector is needed only until the coarse crossing
XM5 T ENC S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=2 $ 16 um switch, a small drop at 480 uA
XM6 S VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=96 $ 96 units of 5 uA

* output
* A rests high while ENC is low, so TRIPC rests low
XM7 A ENC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, only holds A high while disabled
XM8 TRIPC A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ 20 times the NMOS, so TRIPC rises early on the falling A and drives the latch's TRIP load
XM9 TRIPC A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, keeps the trip level of the inverter high
.ends zcd_coarse
