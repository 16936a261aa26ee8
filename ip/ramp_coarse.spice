* Coarse ramp, 0.25 mA into OUTP and out of OUTN while EC is high
.subckt ramp_coarse OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS

* PMOS source into OUTP
* 0.25 mA moves X at about 0.3 V/ns. A faster ramp ends further past zero for the same loop delay, and
* the spread of that delay over the corners then costs more fine phase than the ramp saves.
* The phase latch drives the switches directly. While EC is low the series switch starves the branch, so it draws nothing
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=50 $ 50 units of the 5 uA PMOS reference unit
XMPC DP VBPC SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=25 $ 50 um at about 5 uA/um, like the bias diode of VBPC
XMPW OUTP ECB DP VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=2 $ 10 um in all, about 25 mV at 0.25 mA, so OUTP keeps its compliance at 1.08 V

* NMOS sink out of OUTN
* As many units as the PMOS source, which matches its current within 6 % over the corners. A stronger
* sink lowered OUT's common mode over the ramp, by more for a longer ramp, and the fine detector's trip
* followed that common mode into the residue.
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=50 $ 50 units of the NMOS reference unit, 263 uA at tt
XMNC DN VBNC SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=13 $ 26 um at about 10 uA/um, like the bias diode of VBNC
XMNW OUTN EC DN VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1 $ 5 um in all, about 25 mV at 0.25 mA
.ends ramp_coarse
