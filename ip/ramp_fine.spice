* Fine ramp, 42 uA out of OUTP and into OUTN while EF is high
.subckt ramp_fine OUTP OUTN EF EFB VBP VBPC VBN VBNC VDD VSS

* NMOS sink out of OUTP
* 9 units against the coarse sink's 118 give I_C/I_F near 12, a slower return that the detector follows more closely
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=9 $ 9 units, 42 uA
XMNC DN VBNC SN VSS sg13_lv_nmos w=2u l=0.26u ng=1 m=6 $ 12 um, twice the length for output resistance at the same density
XMNW OUTP EF DN VSS sg13_lv_nmos w=4u l=0.13u $ 4 um, a few mV at 42 uA
XMND VDD EFB DN VSS sg13_lv_nmos w=4u l=0.13u $ same as XMNW, so the steering is balanced

* PMOS source into OUTN
* the current stays on through PHI2 and is steered, so it is settled when the fine phase opens
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ 8 units, 42 uA
XMPC DP VBPC SP VDD sg13_lv_pmos w=2u l=0.26u ng=1 m=14 $ 28 um, twice the length for output resistance at the same density
XMPW OUTN EFB DP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ 8 um, a few mV at 42 uA
XMPD VSS EF DP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ same as XMPW
.ends ramp_fine
