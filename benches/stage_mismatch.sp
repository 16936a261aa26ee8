* BOORZA stage, four conversions at the ends of the outer sub-ranges, for the mismatch samples
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ladder.spice
.include ../ip/preset_levels.spice
.include ../ip/bias.spice
.include ../ip/clock_gen.spice
.include ../ip/caps.spice
.include ../ip/sampler.spice
.include ../ip/strongarm.spice
.include ../ip/sub_adc.spice
.include ../ip/range_detector.spice
.include ../ip/ramp_coarse.spice
.include ../ip/ramp_fine.spice
.include ../ip/zcd_coarse.spice
.include ../ip/zcd_fine.spice
.include ../ip/phase_latch.spice
.include ../ip/core.spice
.include ../ip/stage.spice
.include next_stage.spice

.param vdd=1.2 vcm=0.6 vref=0.4 fclk=100e6 rsource=50 ibias=20e-6
.options method=gear reltol=1e-4 trtol=20
.tran 100p 107n uic

* supply from zero, as in the slow-ramp bench
VVDD vdd 0 pwl(0 0 1n {vdd})

* input steps
* -402, -150, +150 and +402 mV from the conversion sampled at about 65 ns. The ends of the range
* give the fastest and the slowest coarse ramps, so the shortest and longest coarse ends at X.
VINP inp_s 0 pwl(0 {vcm - 0.201} 66n {vcm - 0.201} 66.1n {vcm - 0.075} 76n {vcm - 0.075}
+ 76.1n {vcm + 0.075} 86n {vcm + 0.075} 86.1n {vcm + 0.201})
VINN inn_s 0 pwl(0 {vcm + 0.201} 66n {vcm + 0.201} 66.1n {vcm + 0.075} 76n {vcm + 0.075}
+ 76.1n {vcm - 0.075} 86n {vcm - 0.075} 86.1n {vcm - 0.201})
.include stage_fixture.spice

.save v(inp) v(inn) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
+ v(refp) v(refn)
+ v(rh) v(rl) v(fh) v(fl)
+ i(vvdd) i(vrefp) i(vrefn) v(vdd) v(refp_s) v(refn_s)

.control
run
let vin = v(inp) - v(inn)
let phi1e = v(xdut.phi1e)
let ec = v(xdut.xcore.ec)
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
let psup = -(v(vdd)*i(vvdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn))
let vref = v(refp) - v(refn)
write stage.raw vin phi1e phi2 e2 ec dh dl vres psup rh rl fh fl vref
.endc
.end
