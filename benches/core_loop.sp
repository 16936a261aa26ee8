* BOORZA core alone: coarse loop of the drawn core, from X passing the trip point to half the coarse current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/bias.spice
.include ../ip/caps.spice
.include ../ip/ramp_coarse.spice
.include ../ip/ramp_fine.spice
.include ../ip/zcd_coarse.spice
.include ../ip/zcd_fine.spice
.include ../ip/phase_latch.spice
.include ../ip/core.spice

.param vdd=1.2 ibias=20e-6 vcmx=0.72 vcm=0.6 slope=0.6e9
.param tphi2=0.3n tpreset=0.5n tstart=1.0n tcross=2.2n xstart=-0.3 tend=3n
.options method=gear reltol=1e-4
.tran 2p {tend}

VVDD vdd 0 {vdd}
VHALF half 0 {vdd/2}
IBIAS vdd ibias {ibias}
XBIAS ibias vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 bias

* top plates
* X = XP - XN holds at xstart and then rises through zero at tcross, from a 50 ohm source. The bottom
* plates sit at the common mode, so C_S and C_A load X as in the transfer phase.
VH h 0 dc 0 pwl(0 {xstart/2} {tcross + xstart/slope} {xstart/2} {tend} {slope*(tend - tcross)/2})
BXP xps 0 v = {vcmx} + v(h)
BXN xns 0 v = {vcmx} - v(h)
RXP xps xp 50
RXN xns xn 50
VBOTTOM bottom 0 {vcm}
RBSP bottom bsp 50
RBSN bottom bsn 50
RBAP bottom bap 50
RBAN bottom ban 50

* clocks
* PHI2 rises, PRESET pulses and its fall starts the coarse phase at tstart
VPHI2 phi2 0 dc {vdd} pwl(0 0 {tphi2} 0 {tphi2 + 50p} {vdd})
VPRESET preset 0 dc {vdd} pwl(0 0 {tpreset} 0 {tpreset + 50p} {vdd} {tstart} {vdd} {tstart + 50p} 0)

XCORE xp xn bsp bsn bap ban outp outn phi2 preset e2 vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 core

* output load
* 1 pF a side, with current probes in series
VIP outp outpl 0
VIN outnl outn 0
COP outpl 0 1p
CON outnl 0 1p
.ic v(outpl)=0.6 v(outnl)=0.6 v(outp)=0.6 v(outn)=0.6
CE2 e2 0 20f

* probes
BX x 0 v = v(xp) - v(xn)
BIC icoarse 0 v = (i(vip) + i(vin)) / 2

.control
* static trip point
* PHI2 and PRESET are high at DC, which keeps the coarse latch cleared and the detector enabled,
* so TRIPC follows X alone
let trip_h = 99
dc vh -0.1 0.15 0.0002
meas dc trip_h find v(h) when v(xcore.tripc)=v(half) cross=1
let trip_x = 2 * trip_h
set trip_x = "$&trip_x"

* loop delay
reset
tran 2p 3n
let t_trip = -1
let i_on = -1
let t_half = -1
let x_end = -1
meas tran t_trip when v(x)=$trip_x rise=1
meas tran i_on find v(icoarse) at=$&t_trip
let i_half = i_on / 2
meas tran t_half when v(icoarse)=$&i_half fall=1 from=$&t_trip
meas tran x_end find v(x) at=$&t_half

if $trip_x > 1 or t_trip < 0 or i_on < 1e-4 or t_half < 0 or x_end < -0.5
  echo "error: a measure of the coarse loop failed"
  quit 1
end

let coarse_trip_mv = $trip_x * 1000
let coarse_loop_ns = (t_half - t_trip) * 1e9
let coarse_end_mv = x_end * 1000
let coarse_ma = i_on * 1000
print coarse_trip_mv coarse_loop_ns coarse_end_mv coarse_ma
.endc
.end
