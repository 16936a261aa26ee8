* Fine zero-crossing detector, two R-loaded stages into a mirror stage and a replica slicer
.subckt zcd_fine XP XN TRIPF VBN VBNC VDD VSS

* The detector stays on through the whole period. A tail switched at PHI2 kicked the bias line,
* which then recovered over about 10 ns, so the trip point moved with the time of the crossing.

* first stage
* the longer load on ON is the built-in offset, so the detector trips early by about its own delay
XM1 OP XP T1 VSS sg13_lv_nmos w=48u l=0.2u ng=24 $ 2 um fingers in moderate inversion, gm for the noise
XM2 ON XN T1 VSS sg13_lv_nmos w=48u l=0.2u ng=24 $ matches XM1
XR3 VDD OP VSS rppd w=1u l=8.5u b=0 $ about 2.2 kohm, gain near 4.8 so the second stage adds little noise
XR4 VDD ON VSS rppd w=1u l=13.7u b=0 $ longer by the built-in offset, which centres the held residue's offsets over the corners (about +1 mV at tt)
XM5 T1 VBNC S1 VSS sg13_lv_nmos w=30u l=0.13u ng=15 $ cascode at 10 uA/um, keeps the tail node off the bias line
XM6 S1 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=60 $ 60 units of 5 uA, 300 uA

* second stage
XM7 OP2 ON T2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ small, light load on the first stage
XM8 ON2 OP T2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ matches XM7
XR9 VDD OP2 VSS rppd w=1u l=8u b=0 $ about 2.1 kohm, gain near 1.4 with a wide band
XR10 VDD ON2 VSS rppd w=1u l=8u b=0 $ matches XR9
XM12 T2 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=24 $ 24 units, 120 uA

* mirror stage
XM13 M ON2 T3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ small, M is the slowest node
XM14 G OP2 T3 VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ matches XM13
XM15 G G VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror diode, small to keep M light
XM16 M G VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ matches XM15
XM18 T3 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=20 $ 20 units, 100 uA, 50 uA a branch, which keeps the stage within the power limit

* slicer
* XM19 copies the mirror diode and XM21 the current of one branch, so N switches where M equals G
* at every corner. An inverter on M tripped where M met its own threshold, which moved with the supply.
XM19 N M VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ same size as XM15
XM20 N VBNC S4 VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ cascode at 10 uA/um, little drain on N
XM21 S4 VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=10 $ 10 units, 50 uA as in one mirror branch

* output
* TRIPF is high once X is below the trip point
XM22 TRIPF N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 20 fF of the latch's TRIP input
XM23 TRIPF N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ half the PMOS, a smaller one slows the arming at ss_cold
.ends zcd_fine
