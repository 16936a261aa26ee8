* Coarse ramp, 0.5 mA into OUTP and out of OUTN while EC is high
.subckt ramp_coarse OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS

* PMOS source into OUTP
* 25 times the PMOS reference for 0.5 mA. The phase latch drives the switches directly. While EC is low the series switch starves the branch, so it draws nothing
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=100 $ 100 units of the 5 uA PMOS reference unit
XMPC DP VBPC SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=50 $ 100 um at about 5 uA/um, like the bias diode of VBPC
XMPW OUTP ECB DP VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=2 $ 20 um, about 40 mV at 0.5 mA

* NMOS sink out of OUTN
* 118 units, not 100, because the sink sits at half the diode's drain voltage
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=118 $ 118 units of the NMOS reference unit
XMNC DN VBNC SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25 $ 50 um at 10 uA/um, like the bias diode of VBNC
XMNW OUTN EC DN VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1 $ 10 um, about 40 mV at 0.5 mA
.ends ramp_coarse
