* BOORZA stage, four held residues in each sub-range for the stage model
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
.tran 100p 183n uic

* supply from zero, as in the slow-ramp bench
VVDD vdd 0 pwl(0 0 1n {vdd})

* input steps
* Twelve differential levels, -380 to +380 mV, one a conversion from the one sampled at about 65 ns.
* The first is held from the start, so the conversions before 60 ns see it while the stage settles.
VINP inp_s 0 pwl(0 {vcm - 0.19} 66n {vcm - 0.19} 66.1n {vcm - 0.15} 76n {vcm - 0.15} 76.1n {vcm - 0.11}
+ 86n {vcm - 0.11} 86.1n {vcm - 0.07} 96n {vcm - 0.07} 96.1n {vcm - 0.0375} 106n {vcm - 0.0375}
+ 106.1n {vcm - 0.0125} 116n {vcm - 0.0125} 116.1n {vcm + 0.0125} 126n {vcm + 0.0125} 126.1n {vcm + 0.0375}
+ 136n {vcm + 0.0375} 136.1n {vcm + 0.07} 146n {vcm + 0.07} 146.1n {vcm + 0.11} 156n {vcm + 0.11}
+ 156.1n {vcm + 0.15} 166n {vcm + 0.15} 166.1n {vcm + 0.19})
VINN inn_s 0 pwl(0 {vcm + 0.19} 66n {vcm + 0.19} 66.1n {vcm + 0.15} 76n {vcm + 0.15} 76.1n {vcm + 0.11}
+ 86n {vcm + 0.11} 86.1n {vcm + 0.07} 96n {vcm + 0.07} 96.1n {vcm + 0.0375} 106n {vcm + 0.0375}
+ 106.1n {vcm + 0.0125} 116n {vcm + 0.0125} 116.1n {vcm - 0.0125} 126n {vcm - 0.0125} 126.1n {vcm - 0.0375}
+ 136n {vcm - 0.0375} 136.1n {vcm - 0.07} 146n {vcm - 0.07} 146.1n {vcm - 0.11} 156n {vcm - 0.11}
+ 156.1n {vcm - 0.15} 166n {vcm - 0.15} 166.1n {vcm - 0.19})
.include stage_fixture.spice

.save v(inp) v(inn) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
+ v(refp) v(refn)

.control
run
let vin = v(inp) - v(inn)
let phi1e = v(xdut.phi1e)
let ec = v(xdut.xcore.ec)
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
let vref = v(refp) - v(refn)
write model_residue.raw vin phi1e phi2 e2 ec dh dl vres vref
.endc
.end
