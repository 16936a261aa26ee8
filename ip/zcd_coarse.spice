* Coarse zero-crossing detector, built-in offset before zero
.subckt zcd_coarse XP XN ENC TRIPC VBN VDD VSS

* input pair
* The small mirror makes the detector trip early, at -23 mV at tt, -26 mV at ss_cold and -20 mV at
* ff_hot with equal pairs. X moves at about 0.2 V/ns at ss_cold and 0.35 V/ns at ff_hot, and the coarse
* phase ends 50 to 70 mV past zero, enough for the fine detector to settle before its trip and as little
* as the fine phase at ss_cold can afford: each millivolt of coarse end costs about 40 ps of fine phase
* there. L = 0.3 um because the short NMOS has a much higher threshold, and the tail needs the headroom
* at ss_cold.
XM1 A XP T VSS sg13_lv_nmos w=14u l=0.3u ng=14 $ 14 fingers of 1 um, moderate inversion at 150 uA
XM2 B XN T VSS sg13_lv_nmos w=14u l=0.3u ng=14 $ as XM1, one finger more on either side moves the static trip by about 5 mV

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
