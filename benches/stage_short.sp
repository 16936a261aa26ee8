* BOORZA stage, a few conversions in each sub-range, one beyond each end of the full scale and one at a threshold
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
.tran 100p 187n uic

* supply from zero, as in the slow-ramp bench
VVDD vdd 0 pwl(0 0 1n {vdd})

* input steps
* Eleven differential levels, -402 to +402 mV, one a conversion from the one sampled at about 65 ns,
* then -100 mV, the lower threshold at code 0, where a slow decision must still give exactly one code.
* Each level is set 6 ns into the conversion before, so it has the whole of PHI1 to settle.
VINP inp_s 0 pwl(0 {vcm - 0.201} 66n {vcm - 0.201} 66.1n {vcm - 0.175} 76n {vcm - 0.175}
+ 76.1n {vcm - 0.125} 86n {vcm - 0.125} 86.1n {vcm - 0.075} 96n {vcm - 0.075} 96.1n {vcm - 0.03}
+ 106n {vcm - 0.03} 106.1n {vcm} 116n {vcm} 116.1n {vcm + 0.03} 126n {vcm + 0.03} 126.1n {vcm + 0.075}
+ 136n {vcm + 0.075} 136.1n {vcm + 0.125} 146n {vcm + 0.125} 146.1n {vcm + 0.175} 156n {vcm + 0.175}
+ 156.1n {vcm + 0.201} 166n {vcm + 0.201} 166.1n {vcm - 0.05})
VINN inn_s 0 pwl(0 {vcm + 0.201} 66n {vcm + 0.201} 66.1n {vcm + 0.175} 76n {vcm + 0.175}
+ 76.1n {vcm + 0.125} 86n {vcm + 0.125} 86.1n {vcm + 0.075} 96n {vcm + 0.075} 96.1n {vcm + 0.03}
+ 106n {vcm + 0.03} 106.1n {vcm} 116n {vcm} 116.1n {vcm - 0.03} 126n {vcm - 0.03} 126.1n {vcm - 0.075}
+ 136n {vcm - 0.075} 136.1n {vcm - 0.125} 146n {vcm - 0.125} 146.1n {vcm - 0.175} 156n {vcm - 0.175}
+ 156.1n {vcm - 0.201} 166n {vcm - 0.201} 166.1n {vcm + 0.05})
.include stage_fixture.spice

.save v(inp) v(inn) v(clk) v(phi1) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
+ v(refp) v(refn)
+ v(rh) v(rl) v(fh) v(fl)
+ v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vvdd) i(vrefp) i(vrefn) v(vdd) v(refp_s) v(refn_s)
+ v(xdut.xcore.ef) v(xdut.xcore.tripc) v(xdut.xcore.tripf) v(xdut.bap) v(xdut.ban)

.control
run
let vin = v(inp) - v(inn)
let phi1e = v(xdut.phi1e)
let ec = v(xdut.xcore.ec)
let ef = v(xdut.xcore.ef)
let tripc = v(xdut.xcore.tripc)
let tripf = v(xdut.xcore.tripf)
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
let psup = -(v(vdd)*i(vvdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn))
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let bap = v(xdut.bap)
let ban = v(xdut.ban)
let vref = v(refp) - v(refn)
write stage.raw vin clk phi1 phi1e phi2 e2 ec ef tripc tripf dh dl vres psup outp outn xp xn bap ban rh rl fh fl vref
.endc
.end
