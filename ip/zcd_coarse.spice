* Coarse zero-crossing detector, built-in offset before zero
.subckt zcd_coarse XP XN ENC TRIPC VBN VDD VSS

* input pair
* The small mirror makes the detector trip early (about -50 mV at tt with equal pairs), and the 14:17
* finger ratio pulls it back to a few mV before zero. At the coarse ramp's 0.3 V/ns the phase then still
* ends 60 to 70 mV past zero, which the fine detector needs to settle before its trip. L = 0.3 um because the short
* NMOS has a much higher threshold, and the tail needs the headroom at ss_cold.
XM1 A XP T VSS sg13_lv_nmos w=14u l=0.3u ng=14 $ 14 fingers of 1 um, moderate inversion at 150 uA
XM2 B XN T VSS sg13_lv_nmos w=17u l=0.3u ng=17 $ 17 fingers of 1 um on the XN side, one finger moves the trip by about 8 mV

* mirror load
* The mirror is kept small because its drain and the inverter gates are all that A has to slew
XM3 B B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ mirror diode, 6 um keeps the pair out of triode at 0.8 V common mode and 1.08 V
XM4 A B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ matches XM3

* tail
* 300 uA, switched by ENC, because the detector is needed only from the preset until the coarse
* crossing. At the coarse ramp's 0.3 V/ns the extra loop delay of the smaller tail costs only a few mV
* of coarse end.
XM5 T ENC S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ 4 um switch, a small drop at 300 uA
XM6 S VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=60 $ 60 units of 5 uA

* output
* A rests high while ENC is low, so TRIPC rests low
XM7 A ENC VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, only holds A high while disabled
XM8 TRIPC A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ 20 times the NMOS, so TRIPC rises early on the falling A and drives the latch's TRIP load
XM9 TRIPC A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ near minimum, keeps the trip level of the inverter high
.ends zcd_coarse
