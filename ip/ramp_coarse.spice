* Coarse ramp, 0.5 mA into OUTP and out of OUTN while EC is high
.subckt ramp_coarse OUTP OUTN EC ECB VBP VBPC VBN VBNC VDD VSS

* PMOS source into OUTP
* 25 times the PMOS reference for 0.5 mA. The phase latch drives the switches directly. While EC is low the series switch starves the branch, so it draws nothing
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=100
XMPC DP VBPC SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=50
XMPW OUTP ECB DP VDD sg13_lv_pmos w=5u l=0.13u ng=2 m=2

* NMOS sink out of OUTN
* 118 units, not 100, because the sink sits at half the diode's drain voltage
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=118
XMNC DN VBNC SN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=25
XMNW OUTN EC DN VSS sg13_lv_nmos w=5u l=0.13u ng=2 m=1
.ends ramp_coarse
