* Bias from IBIAS for the ramps and the detectors
.subckt bias IBIAS VBN VBNC VBP VBPC VBNF VBPF VBND VDD VSS

* master NMOS reference
* Only mirror gates hang on NM. Every gate line below is a diode of its own, fed by a copy of
* IBIAS, so the kicks of the switched coarse ramp and coarse detector stay on their own lines.
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 4 units of 2 um x 0.5 um, 5 uA each
XRN0 IBIAS NM VSS rppd w=1u l=1.8u b=0 $ with XCN0 filters the bench noise on NM
XCN0 NM VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF

* PMOS lines
XMN1 VBP NM VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the coarse PMOS reference
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 $ 4 units, 5 uA each
XCP1 VBP VDD cap_cmim w=18.3u l=18.3u $ 0.5 pF
XMN4 VBPF NM VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the fine PMOS reference
XMP4 VBPF VBPF VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 $ 4 units, 5 uA each
XCP4 VBPF VDD cap_cmim w=18.3u l=18.3u $ 0.5 pF

* NMOS lines
XMP5 VBN VBP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ 40 uA, so VBN charges 230 units of tail and sink gates within 30 ns of power-up
XMN5 VBN VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=8 $ 8 units, 5 uA each
XCN5 VBN VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF
XMP6 VBNF VBPF VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the fine NMOS reference
XMN6 VBNF VBNF VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 4 units, 5 uA each
XCN6 VBNF VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF
XMP7 VBND VBPF VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the fine detector's reference
XMN7 VBND VBND VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 4 units, 5 uA each
XCN7 VBND VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF

* NMOS cascode gate
* the cascodes run at this diode's 10 uA/um, and 7.5 kohm puts their sources 0.15 V above VSS
XMP2 VBNC VBPF VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the cascode diode, from the quiet line
XMN2 VBNC VBNC NR2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ one L = 0.13 um unit, the cascodes run at its density
XRN2 NR2 VSS VSS rppd w=1u l=28.6u b=0 $ about 7.5 kohm, 0.15 V at 20 uA
XCN2 VBNC VSS cap_cmim w=18.3u l=18.3u $ 0.5 pF

* PMOS cascode gate
* 5 uA/um for the PMOS cascodes, again 0.15 V below VDD at their sources
XMN3 VBPC NM VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 20 uA into the PMOS cascode diode
XMP3 VBPC VBPC PR3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2 $ 4 um, 5 uA/um
XRP3 VDD PR3 VSS rppd w=1u l=28.6u b=0 $ about 7.5 kohm, 0.15 V at 20 uA
XCP3 VBPC VDD cap_cmim w=18.3u l=18.3u $ 0.5 pF
.ends bias
