* Coarse ramp, 0.3 mA into OUTP and out of OUTN while EC is high
.subckt ramp_coarse OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS

* PMOS source into OUTP
* 0.3 mA moves X at about 0.2 V/ns at ss_cold with the fine source against it. A faster ramp ends further
* past zero for the same detector delay, and the fine phase must return that, so the ramp is only as fast
* as the longest coarse swing, from the preset at the top of the residue range, needs.
* The phase latch drives the switches directly. While EC is low the series switch starves the branch, so it draws nothing
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=60 $ 60 units of the 5 uA PMOS reference unit
XMPC DP VBPC SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=30 $ 60 um at about 5 uA/um, like the bias diode of VBPC
XMPW OUTP ECB DP VDD sg13_lv_pmos w=6u l=0.13u ng=2 m=2 $ 12 um in all, about 25 mV at 0.3 mA, so OUTP keeps its compliance at 1.08 V

* NMOS sink out of OUTN
* As many units as the PMOS source, which matches its current within 6 % over the corners. A stronger
* sink lowered OUT's common mode over the ramp, by more for a longer ramp, and the fine detector's trip
* followed that common mode into the residue.
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=60 $ 60 units of the NMOS reference unit
XMNC DN VBNC SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=15 $ 30 um at about 10 uA/um, like the bias diode of VBNC
XMNW OUTN EC DN VSS sg13_lv_nmos w=6u l=0.13u ng=2 m=1 $ 6 um in all, about 25 mV at 0.3 mA
.ends ramp_coarse
