* BOORZA fine zero-crossing detector on a bench ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/bias.spice
.include ../ip/zcd_fine.spice

.param vdd=1.2 ibias=20e-6 vcmx=0.7
.param xpreset=-0.4 xend=0.14 coarse=0.6e9 fine=0.045e9 tpreset=3n
.param tturn={tpreset + (xend - xpreset)/coarse} tend={tturn + (xend + 0.1)/fine}
.options method=gear reltol=1e-4
.tran 2p {tend}

VVDD vdd 0 {vdd}
VVDDZ vddz 0 {vdd}
VHALF half 0 {vdd/2}
IBIAS vdd ibias {ibias}
XBIAS ibias vbn vbnc vbp vbpc vbnf vbpf vbnd vdd 0 bias

* top plates
* X = XP - XN sits at the preset level, rises at the coarse slope to xend and falls at the fine slope.
* The source drives 50 ohm into the 0.8 pF of C_S and C_A, so X is read at the detector's own pins.
VH h 0 dc 0 pwl(0 {xpreset/2} {tpreset} {xpreset/2} {tturn} {xend/2} {tend} {-0.05})
BXP xps 0 v = {vcmx} + v(h)
BXN xns 0 v = {vcmx} - v(h)
RXP xps xpc 50
RXN xns xnc 50
CXP xpc 0 0.8p
CXN xnc 0 0.8p
VACP xpc xp dc 0 ac 0.5
VACN xnc xn dc 0 ac -0.5

* detector on its own supply, so its current can be read
* 20 fF is the TRIP input of the phase latch with its wiring
XZF xp xn tripf vbnd vbnc vddz 0 zcd_fine
CTRIP tripf 0 20f

BX x 0 v = v(xp) - v(xn)

.control
* static trip point
* the sweep falls, because the fine phase meets the trip point from above
let trip_h = 99
dc vh 0.1 -0.05 -0.0001
meas dc trip_h find v(h) when v(tripf)=v(half) cross=1
if trip_h > 1
  echo "error: no static trip in the sweep"
  quit 1
end
let trip_x = 2 * trip_h
set trip_x = "$&trip_x"

* input capacitance at the trip point
alter vh dc = $&trip_h
ac lin 1 1g 1g
let cin_ff = abs(imag(i(vacp) / v(xp))) / (2 * pi * 1e9) * 1e15
set cin_ff = "$&cin_ff"

* coarse end sweep
* each run gives the delay and the trip on the fine slope, the first one also the arming time.
* The results are kept in the const plot, because every run opens a plot of its own.
setplot const
let dynamic = vector(4)
let delays = vector(4)
let arm_ns = -1
let zcd_ua = -1
let index = 0
foreach coarse_end 0.06 0.09 0.14 0.25
  alterparam xend = $coarse_end
  reset
  run
  let t_up = -1
  let t_low = -1
  let t_cross = -1
  let t_trip = -1
  let x_trip = 99
  let i_avg = 1
  meas tran t_up when v(x)=0.04 rise=1
  meas tran t_low when v(tripf)=v(half) fall=1
  meas tran t_cross when v(x)=$trip_x fall=1
  meas tran t_trip when v(tripf)=v(half) rise=1
  meas tran x_trip find v(x) at=$&t_trip
  meas tran i_avg avg i(vvddz)
  if t_up < 0 or t_low < 0 or t_cross < 0 or t_trip < t_cross or x_trip > 1 or i_avg > 0
    echo "error: a measure of the fine detector failed at coarse end $coarse_end"
    quit 1
  end
  set index = "$&const.index"
  let const.dynamic[$index] = x_trip
  let const.delays[$index] = t_trip - t_cross
  if const.index = 0
    let const.arm_ns = (t_low - t_up) * 1e9
  end
  if -i_avg * 1e6 > const.zcd_ua
    let const.zcd_ua = -i_avg * 1e6
  end
  let const.index = const.index + 1
end

setplot const
let fine_trip_mv = $trip_x * 1000
let fine_delay_ns = mean(delays) * 1e9
let fine_delay_spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
let dynamic_trip_mv = mean(dynamic) * 1000
let memory_mv = (vecmax(dynamic) - vecmin(dynamic)) * 1000
let dynamic_60_mv = dynamic[0] * 1000
let dynamic_250_mv = dynamic[3] * 1000
print fine_trip_mv fine_delay_ns fine_delay_spread_ps dynamic_trip_mv memory_mv dynamic_60_mv dynamic_250_mv
let cin_ff = $cin_ff
print arm_ns zcd_ua cin_ff
.endc
.end
