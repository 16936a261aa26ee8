* Sampling and feedback capacitors, 4x4 common centroid in a dummy ring
.subckt caps XP XN BSPA BSPB BSNA BSNB BAP BAN VSS

* Planned placement, row 1 at the top, column 1 at the left.
* SP is C_S of side P (XP to BSPA or BSPB), AP is C_A of side P (XP to BAP),
* SN and AN the same for side N. Every row and column holds one unit of each,
* so all four capacitors share the array centre as centroid. Each C_S has two
* bottom plates of two units, the diagonal pairs, so each half keeps the centroid
* too. D = 0 connects one half to REFP and the other to REFN.
* The ring of 20 dummies takes row 0, row 5, column 0 and column 5.
*
*        c1  c2  c3  c4
*   r1   SP  AP  AN  SN
*   r2   AN  SN  SP  AP
*   r3   AP  SP  SN  AN
*   r4   SN  AN  AP  SP

* C_S side P
XSP_R1C1 XP BSPA cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSP_R2C3 XP BSPB cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSP_R3C2 XP BSPB cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSP_R4C4 XP BSPA cap_cmim w=8.165u l=8.165u $ 100 fF unit

* C_A side P
XAP_R1C2 XP BAP cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAP_R2C4 XP BAP cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAP_R3C1 XP BAP cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAP_R4C3 XP BAP cap_cmim w=8.165u l=8.165u $ 100 fF unit

* C_S side N
XSN_R1C4 XN BSNA cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSN_R2C2 XN BSNB cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSN_R3C3 XN BSNB cap_cmim w=8.165u l=8.165u $ 100 fF unit
XSN_R4C1 XN BSNA cap_cmim w=8.165u l=8.165u $ 100 fF unit

* C_A side N
XAN_R1C3 XN BAN cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAN_R2C1 XN BAN cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAN_R3C4 XN BAN cap_cmim w=8.165u l=8.165u $ 100 fF unit
XAN_R4C2 XN BAN cap_cmim w=8.165u l=8.165u $ 100 fF unit

* dummy ring
* Both plates are tied to VSS, so the ring adds no load to X or to the bottom plates.
XDUMMY_R0C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R0C1 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R0C2 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R0C3 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R0C4 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R0C5 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R1C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R1C5 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R2C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R2C5 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R3C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R3C5 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R4C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R4C5 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C0 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C1 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C2 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C3 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C4 VSS VSS cap_cmim w=8.165u l=8.165u
XDUMMY_R5C5 VSS VSS cap_cmim w=8.165u l=8.165u
.ends caps
