* BOORZA stage, inputs just beside each threshold, each after an input whose residue is near zero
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
.tran 100p 427n uic

* supply from zero, as in the slow-ramp bench
VVDD vdd 0 pwl(0 0 1n {vdd})

* input steps
* -93.7 to -92.9 mV in 0.1 mV steps across the lower threshold, each after -200 mV, then +92.9 to
* +93.7 mV in 0.1 mV steps across the upper one, each after +200 mV. The conversion before leaves a
* residue near zero, and one beside a threshold decides latest and, where it takes D = -1 or D = 0,
* holds a residue near the top of its sub-range, so the transfer starts latest and has the longest
* coarse ramp. At ss_cold both thresholds lie about 6.7 mV inside +-100 mV at the stage's input.
* Each level is set 6 ns into the conversion before.
VINP inp_s 0 pwl(0 {vcm - 0.1} 66n {vcm - 0.1} 66.1n {vcm - 0.04685} 76n {vcm - 0.04685} 76.1n {vcm - 0.1}
+ 86n {vcm - 0.1} 86.1n {vcm - 0.0468} 96n {vcm - 0.0468} 96.1n {vcm - 0.1} 106n {vcm - 0.1}
+ 106.1n {vcm - 0.04675} 116n {vcm - 0.04675} 116.1n {vcm - 0.1} 126n {vcm - 0.1}
+ 126.1n {vcm - 0.0467} 136n {vcm - 0.0467} 136.1n {vcm - 0.1} 146n {vcm - 0.1}
+ 146.1n {vcm - 0.04665} 156n {vcm - 0.04665} 156.1n {vcm - 0.1} 166n {vcm - 0.1}
+ 166.1n {vcm - 0.0466} 176n {vcm - 0.0466} 176.1n {vcm - 0.1} 186n {vcm - 0.1}
+ 186.1n {vcm - 0.04655} 196n {vcm - 0.04655} 196.1n {vcm - 0.1} 206n {vcm - 0.1}
+ 206.1n {vcm - 0.0465} 216n {vcm - 0.0465} 216.1n {vcm - 0.1} 226n {vcm - 0.1}
+ 226.1n {vcm - 0.04645} 236n {vcm - 0.04645} 236.1n {vcm + 0.1} 246n {vcm + 0.1}
+ 246.1n {vcm + 0.04645} 256n {vcm + 0.04645} 256.1n {vcm + 0.1} 266n {vcm + 0.1}
+ 266.1n {vcm + 0.0465} 276n {vcm + 0.0465} 276.1n {vcm + 0.1} 286n {vcm + 0.1}
+ 286.1n {vcm + 0.04655} 296n {vcm + 0.04655} 296.1n {vcm + 0.1} 306n {vcm + 0.1}
+ 306.1n {vcm + 0.0466} 316n {vcm + 0.0466} 316.1n {vcm + 0.1} 326n {vcm + 0.1}
+ 326.1n {vcm + 0.04665} 336n {vcm + 0.04665} 336.1n {vcm + 0.1} 346n {vcm + 0.1}
+ 346.1n {vcm + 0.0467} 356n {vcm + 0.0467} 356.1n {vcm + 0.1} 366n {vcm + 0.1}
+ 366.1n {vcm + 0.04675} 376n {vcm + 0.04675} 376.1n {vcm + 0.1} 386n {vcm + 0.1}
+ 386.1n {vcm + 0.0468} 396n {vcm + 0.0468} 396.1n {vcm + 0.1} 406n {vcm + 0.1}
+ 406.1n {vcm + 0.04685})
VINN inn_s 0 pwl(0 {vcm + 0.1} 66n {vcm + 0.1} 66.1n {vcm + 0.04685} 76n {vcm + 0.04685} 76.1n {vcm + 0.1}
+ 86n {vcm + 0.1} 86.1n {vcm + 0.0468} 96n {vcm + 0.0468} 96.1n {vcm + 0.1} 106n {vcm + 0.1}
+ 106.1n {vcm + 0.04675} 116n {vcm + 0.04675} 116.1n {vcm + 0.1} 126n {vcm + 0.1}
+ 126.1n {vcm + 0.0467} 136n {vcm + 0.0467} 136.1n {vcm + 0.1} 146n {vcm + 0.1}
+ 146.1n {vcm + 0.04665} 156n {vcm + 0.04665} 156.1n {vcm + 0.1} 166n {vcm + 0.1}
+ 166.1n {vcm + 0.0466} 176n {vcm + 0.0466} 176.1n {vcm + 0.1} 186n {vcm + 0.1}
+ 186.1n {vcm + 0.04655} 196n {vcm + 0.04655} 196.1n {vcm + 0.1} 206n {vcm + 0.1}
+ 206.1n {vcm + 0.0465} 216n {vcm + 0.0465} 216.1n {vcm + 0.1} 226n {vcm + 0.1}
+ 226.1n {vcm + 0.04645} 236n {vcm + 0.04645} 236.1n {vcm - 0.1} 246n {vcm - 0.1}
+ 246.1n {vcm - 0.04645} 256n {vcm - 0.04645} 256.1n {vcm - 0.1} 266n {vcm - 0.1}
+ 266.1n {vcm - 0.0465} 276n {vcm - 0.0465} 276.1n {vcm - 0.1} 286n {vcm - 0.1}
+ 286.1n {vcm - 0.04655} 296n {vcm - 0.04655} 296.1n {vcm - 0.1} 306n {vcm - 0.1}
+ 306.1n {vcm - 0.0466} 316n {vcm - 0.0466} 316.1n {vcm - 0.1} 326n {vcm - 0.1}
+ 326.1n {vcm - 0.04665} 336n {vcm - 0.04665} 336.1n {vcm - 0.1} 346n {vcm - 0.1}
+ 346.1n {vcm - 0.0467} 356n {vcm - 0.0467} 356.1n {vcm - 0.1} 366n {vcm - 0.1}
+ 366.1n {vcm - 0.04675} 376n {vcm - 0.04675} 376.1n {vcm - 0.1} 386n {vcm - 0.1}
+ 386.1n {vcm - 0.0468} 396n {vcm - 0.0468} 396.1n {vcm - 0.1} 406n {vcm - 0.1}
+ 406.1n {vcm - 0.04685})
.include stage_fixture.spice

.save v(inp) v(inn) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
+ v(refp) v(refn)
+ v(rh) v(rl) v(fh) v(fl)
+ v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vvdd) i(vrefp) i(vrefn) v(vdd) v(refp_s) v(refn_s)
+ v(xdut.codeb) v(xdut.xcore.ef) v(xdut.xcore.tripc) v(xdut.xcore.tripf) v(xdut.bap) v(xdut.ban)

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
let codeb = v(xdut.codeb)
let vref = v(refp) - v(refn)
write stage.raw vin phi1e phi2 e2 ec ef tripc tripf dh dl vres psup outp outn xp xn bap ban rh rl fh fl vref codeb
.endc
.end
