* BOORZA coarse loop: coarse detector, coarse phase latch and coarse ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/bias.spice
.include ../ip/ramp_coarse.spice
.include ../ip/zcd_coarse.spice
.include ../ip/phase_latch.spice

.param vdd=1.2 ibias=20e-6 vcmx=0.72 slope=0.6e9
.param tstop=1n tstart=1.3n tcross=1.7n xstart=-0.3 tend=2.5n
.options method=gear reltol=1e-4
.tran 2p {tend}

VVDD vdd 0 {vdd}
VVDDZ vddz 0 {vdd}
VHALF half 0 {vdd/2}
IBIAS vdd ibias {ibias}
XBIAS ibias vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 bias

* top plates
* X = XP - XN holds at xstart and then rises through zero at tcross. The bench source sits behind
* 50 ohm and the 0.8 pF of C_S and C_A, so every figure is read at the detector's own inputs.
VH h 0 dc 0 pwl(0 {xstart/2} {tcross + xstart/slope} {xstart/2} {tend} {slope*(tend - tcross)/2})
BXP xps 0 v = {vcmx} + v(h)
BXN xns 0 v = {vcmx} - v(h)
RXP xps xp 50
RXN xns xn 50
CXP xp 0 0.8p
CXN xn 0 0.8p

* phase
* STOP is PHI2B and falls at tstop, START rises at tstart as PRESET would fall
VSTOP stop 0 pwl(0 {vdd} {tstop} {vdd} {tstop + 50p} 0)
VSTART start 0 pwl(0 0 {tstart} 0 {tstart + 50p} {vdd})

* loop under test, wired as in the core
* The detector has its own supply, so its current can be read. It is enabled as STOP falls, a little
* before the core enables it at the end of the preset.
XZC xp xn enc tripc vbn vddz 0 zcd_coarse
XLC start tripc stop ec ecb donec armc vdd 0 phase_latch
XENC enc stop donec vdd 0 sg13g2_nor2_1
XRC outp outn ec ecb vbp vbpc vbn vbnc vdd 0 ramp_coarse
CWXP xp 0 8f
CWXN xn 0 8f
CWEC ec 0 5f

* output load
* 1 pF a side from 0.6 V, with current probes in series
VIP outp outpl 0
VIN outnl outn 0
COP outpl 0 1p
CON outnl 0 1p
.ic v(outpl)=0.6 v(outnl)=0.6 v(outp)=0.6 v(outn)=0.6

* probes
BX x 0 v = v(xp) - v(xn)
BIC icoarse 0 v = (i(vip) + i(vin)) / 2
BCM cm 0 v = abs((v(outp) + v(outn)) / 2 - 0.6)

.control
* static trip point
* STOP and START at zero keep the latch cleared and ENC high, so TRIPC follows X alone
alter vstop dc = 0
alter vstart dc = 0
let trip_h = 99
dc vh -0.1 0.15 0.0002
meas dc trip_h find v(h) when v(tripc)=v(half) cross=1
let trip_x = 2 * trip_h
set trip_x = "$&trip_x"

* loop delay
reset
tran 2p 2.5n
let t_trip = -1
let i_on = -1
let t_half = -1
let x_end = -1
let t_start = -1
let t_on = -1
let cm_peak = -1
let i_zcd = 1
meas tran t_trip when v(x)=$trip_x rise=1
meas tran i_on find v(icoarse) at=$&t_trip
let i_half = i_on / 2
meas tran t_half when v(icoarse)=$&i_half fall=1 from=$&t_trip
meas tran x_end find v(x) at=$&t_half
meas tran t_start when v(start)=v(half) rise=1
meas tran t_on when v(icoarse)=$&i_half rise=1 from=$&t_start
meas tran cm_peak max v(cm) from=$&t_start to=$&t_trip
meas tran i_zcd avg i(vvddz) from=$&t_start to=$&t_trip

if $trip_x > 1 or t_trip < 0 or i_on < 1e-4 or t_half < 0 or x_end < -0.5 or t_start < 0 or t_on < 0 or cm_peak < 0 or i_zcd > 0
  echo "error: a measure of the coarse loop failed"
  quit 1
end

let coarse_trip_mv = $trip_x * 1000
let coarse_loop_ns = (t_half - t_trip) * 1e9
let coarse_end_mv = x_end * 1000
let coarse_on_ns = (t_on - t_start) * 1e9
let coarse_ma = i_on * 1000
let out_cm_step_mv = cm_peak * 1000
let zcd_on_ua = -i_zcd * 1e6
print coarse_trip_mv coarse_loop_ns coarse_end_mv coarse_on_ns coarse_ma out_cm_step_mv zcd_on_ua
.endc
.end
