* Reference ladder, 50 mV taps from REFN to REFP
.subckt ladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VCMX VSS

* string
* 516 ohm a segment, so 97 uA flows and the string takes 39 uW from the reference
XR1 REFN TAP1 VSS rppd w=1u l=1.8u b=0
XR2 TAP1 TAP2 VSS rppd w=1u l=1.8u b=0
XR3 TAP2 TAP3 VSS rppd w=1u l=1.8u b=0
XR4 TAP3 TAP4 VSS rppd w=1u l=1.8u b=0
XR5 TAP4 TAP5 VSS rppd w=1u l=1.8u b=0
XR6 TAP5 TAP6 VSS rppd w=1u l=1.8u b=0
XR7 TAP6 TAP7 VSS rppd w=1u l=1.8u b=0
XR8 TAP7 REFP VSS rppd w=1u l=1.8u b=0

* comparator taps
* 200 fF holds each tap within 1 mV of a StrongARM kick of about 0.2 fC
XC2 TAP2 VSS cap_cmim w=11.55u l=11.55u
XC3 TAP3 VSS cap_cmim w=11.55u l=11.55u
XC5 TAP5 VSS cap_cmim w=11.55u l=11.55u
XC6 TAP6 VSS cap_cmim w=11.55u l=11.55u

* VCMX at 0.7 V
* TAP6 rather than mid-scale gives the NMOS detector pairs 0.1 V more tail headroom, and 50 ohm keeps the PHI1 charge off the tap
XRV TAP6 VCMX VSS rppd w=4u l=0.6u b=0
XCV1 VCMX VSS cap_cmim w=25.8u l=25.8u
XCV2 VCMX VSS cap_cmim w=25.8u l=25.8u
.ends ladder
