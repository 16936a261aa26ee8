* Fine ramp, about 40 uA out of OUTP and into OUTN while EF is high
.subckt ramp_fine OUTP OUTN EF EFB VBP VBPC VBN VBNC VDD VSS

* NMOS sink out of OUTP
* The steering switches sit under the cascodes, so the branch that drives OUT loses no headroom to a
* switch, which matters at 1.08 V where OUTN reaches about 0.8 V. While EF is low the current flows
* through the dump branch. The idle cascode's source is left to float up until that cascode cuts off,
* so nothing flows into OUT after the stop. The ramp now starts with the coarse phase, where the
* surge of that node's charge at the start does not matter.
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=7 $ 7 units, 41 uA at tt against the source's 39, so OUT's common mode holds through the fine phase
XMNW CN EF SN VSS sg13_lv_nmos w=4u l=0.13u $ 4 um, a few mV at 42 uA with the full gate drive
XMNC OUTP VBNC CN VSS sg13_lv_nmos w=12u l=0.26u ng=6 $ 12 um, twice the length for output resistance at the same density
XMND CND EFB SN VSS sg13_lv_nmos w=4u l=0.13u $ same as XMNW, so SN sits at one level in both states
XMNCD VDD VBNC CND VSS sg13_lv_nmos w=12u l=0.26u ng=6 $ same as XMNC

* PMOS source into OUTN
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=7 $ 7 units, 39 uA at tt
XMPW CP EFB SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ 8 um, a few mV at 42 uA with the full gate drive
XMPC OUTN VBPC CP VDD sg13_lv_pmos w=28u l=0.26u ng=14 $ 28 um, twice the length for output resistance at the same density
XMPD CPD EF SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ same as XMPW
XMPCD VSS VBPC CPD VDD sg13_lv_pmos w=28u l=0.26u ng=14 $ same as XMPC
.ends ramp_fine
