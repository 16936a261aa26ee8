* BOORZA phase latch: start, arming and stop, with the coarse ramp's switches and wiring as its load
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../ip/phase_latch.spice

.param vdd=1.2 edge=50p
.options method=gear reltol=1e-4
.tran 2p 12n

VVDD vdd 0 {vdd}

* drives
* START as STARTC in the core, TRIP through an inverter like the detector's output, STOP = PHI2B.
* TRIP reads crossed when the phase starts, as the fine detector does after the preset, then not
* crossed (the latch arms), then crossed (the stop), then not crossed again, which must not restart it.
VSTART start_s 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0 9n 0 {9n + edge} {vdd})
VTRIP trip_s 0 pwl(0 0 3n 0 {3n + edge} {vdd} 5n {vdd} {5n + edge} 0 6.5n 0 {6.5n + edge} {vdd})
VSTOP stop_s 0 pwl(0 0 1n 0 {1n + edge} {vdd} 10n {vdd} {10n + edge} 0)
XDS START start_s vdd 0 sg13g2_inv_8
XDT TRIP trip_s vdd 0 sg13g2_inv_2
XDP STOP stop_s vdd 0 sg13g2_inv_2
CSTART START 0 40f
CTRIP TRIP 0 19f
CSTOP STOP 0 50f

XDUT START TRIP STOP EN ENB DONE ARM vdd 0 phase_latch

* loads
* EN and ENB drive the coarse ramp's series switches, DONE the detector enable and ARM the E2 gate
XLN dn EN ds 0 sg13_lv_nmos w=5u l=0.13u ng=2
XLP dp ENB sp vdd sg13_lv_pmos w=5u l=0.13u ng=2 m=2
VDN dn 0 0.3
VDS ds 0 0.3
VDP dp 0 {vdd - 0.3}
VSP sp 0 {vdd - 0.3}
XLD enc_load DONE stop vdd 0 sg13g2_nor2_1
XLAN arm_n ARM 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XLAP arm_p ARM vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
CEN EN 0 25f
CENB ENB 0 14f
CDONE DONE 0 20f

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let t_start = -1
let t_arm = -1
let t_stop = -1
let t_stop_b = -1
let t_done = -1
meas tran t_start trig v(start) val=$&half rise=1 targ v(en) val=$&half rise=1
meas tran t_arm trig v(trip) val=$&half fall=1 targ v(arm) val=$&half rise=1
meas tran t_stop trig v(trip) val=$&half rise=1 targ v(en) val=$&half fall=1
meas tran t_stop_b trig v(trip) val=$&half rise=1 targ v(enb) val=$&half rise=1
meas tran t_done trig v(trip) val=$&half rise=1 targ v(done) val=$&half rise=1
meas tran stale_low min v(en) from=2.6n to=4.9n
meas tran restart_high max v(en) from=5.6n to=8.9n
meas tran stop_high max v(en) from=9.6n to=12n
if t_start <= 0 or t_arm <= 0 or t_stop <= 0 or t_stop_b <= 0 or t_done <= 0
  echo "error: a measure of the phase latch failed"
  quit 1
end

* a stale TRIP at the start must not end the phase, a detector that recovers must not restart it,
* and STOP must hold it off
if stale_low < 0.9 * supply or restart_high > 0.1 * supply or stop_high > 0.1 * supply
  echo "error: the phase latch did not hold its phase"
  quit 1
end

let latch_start_ns = t_start * 1e9
let latch_arm_ns = t_arm * 1e9
let latch_stop_ns = t_stop * 1e9
let latch_stop_b_ns = t_stop_b * 1e9
let latch_done_ns = t_done * 1e9
print latch_start_ns latch_arm_ns latch_stop_ns latch_stop_b_ns latch_done_ns
.endc
.end
