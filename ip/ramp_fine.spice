* Fine ramp, about 46 uA out of OUTP and into OUTN while EF is high
.subckt ramp_fine OUTP OUTN EF EFB E2 VBP VBPC VBN VBNC VDD VSS

* NMOS sink out of OUTP
* The steering switches sit under the cascodes, so the branch that drives OUT loses no headroom to a
* switch, which matters at 1.08 V where OUTN reaches about 0.8 V. While EF is low the current flows
* through the dump branch. The idle cascode's source is left to float up until that cascode cuts off,
* so nothing flows into OUT after the stop. The ramp starts with the coarse phase, where the surge of
* that node's charge at the start does not matter. The dump branches carry the current only while E2
* is high, from PHI2 rising to the fine stop, because nothing needs it outside that time. The sources
* settle in the dump in the 0.5 ns or more from PHI2 rising to the start of the transfer, and the
* steering switches keep OUT apart from the dump as it is cut off.
XMNS SN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $ 8 units, as many as the source, so OUT's common mode holds through the fine phase
XMNW CN EF SN VSS sg13_lv_nmos w=4u l=0.13u $ 4 um, a few mV at 46 uA with the full gate drive
XMNC OUTP VBNC CN VSS sg13_lv_nmos w=12u l=0.26u ng=6 $ 12 um, twice the length for output resistance at the same density
XMND CND EFB SN VSS sg13_lv_nmos w=4u l=0.13u $ same as XMNW, so SN sits at one level in both states
XMNCD DDN VBNC CND VSS sg13_lv_nmos w=12u l=0.26u ng=6 $ same as XMNC
XMNG VDD E2 DDN VSS sg13_lv_nmos w=2u l=0.13u $ cuts the dump off while E2 is low, its source a threshold below E2 leaves the cascode in saturation

* PMOS source into OUTN
XMPS SP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ 8 units, about 46 uA at tt, which moves X at 23 mV/ns at ss_cold
XMPW CP EFB SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ 8 um, a few mV at 46 uA with the full gate drive
XMPC OUTN VBPC CP VDD sg13_lv_pmos w=28u l=0.26u ng=14 $ 28 um, twice the length for output resistance at the same density
XMPD CPD EF SP VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ same as XMPW
XMPCD DDP VBPC CPD VDD sg13_lv_pmos w=28u l=0.26u ng=14 $ same as XMPC
XMPG DDP E2 VSS VSS sg13_lv_nmos w=2u l=0.13u $ cuts the dump off while E2 is low, 2 um for a few mV at 46 uA
.ends ramp_fine
