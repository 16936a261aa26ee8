* Preset levels for OUT, just outside the residue range
.subckt preset_levels PH PL VDD VSS

* divider
* PL at 0.15 VDD and PH at 0.9 VDD unloaded, which leaves OUT's common mode near 0.6 V at the crossing.
* Each preset dumps OUTP's charge into PL and takes OUTN's from PH, about 25 uA on average, which
* lifts PL and lowers PH by tens of mV. The levels only have to clear the residue range, so that
* drift is harmless, and 27 uA keeps the cost near 33 uW.
XRH VDD PH VSS rppd w=1u l=16.8u b=0 $ about 4.4 kohm
XRM PH PL VSS rppd w=1u l=125.6u b=0 $ about 32.7 kohm
XRL PL VSS VSS rppd w=1u l=25u b=0 $ about 6.5 kohm

* decoupling
* 4 pF against the 0.85 pF of OUT, so a preset moves its level by about a fifth of OUT's step
XCH PH VSS cap_cmim w=36.5u l=36.5u m=2 $ 4 pF
XCL PL VSS cap_cmim w=36.5u l=36.5u m=2 $ 4 pF
.ends preset_levels
