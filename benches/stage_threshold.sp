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
.tran 100p 447n uic

* supply from zero, as in the slow-ramp bench
VVDD vdd 0 pwl(0 0 1n {vdd})

* input steps
* -96.9 to -95.5 mV in 0.1 mV steps across the lower threshold, each after -200 mV, then +95.75
* to +96.5 mV in 0.25 mV steps across the upper one, each after +200 mV. The conversion before
* leaves a residue near zero, and one beside a threshold decides late and, where it takes D = -1
* or D = 0, holds a residue near the top of its sub-range, so the transfer starts latest and has
* the longest coarse ramp. At ss_cold both thresholds lie about 4 mV inside +-100 mV, and the
* window of slow captures is a few tenths of a millivolt wide, so the steps are a tenth of a
* millivolt on the lower side. Each level is set 6 ns into the conversion before.
VINP inp_s 0 pwl(0 {vcm - 0.1} 66n {vcm - 0.1} 66.1n {vcm - 0.04845} 76n {vcm - 0.04845} 76.1n {vcm - 0.1}
+ 86n {vcm - 0.1} 86.1n {vcm - 0.0484} 96n {vcm - 0.0484} 96.1n {vcm - 0.1} 106n {vcm - 0.1}
+ 106.1n {vcm - 0.04835} 116n {vcm - 0.04835} 116.1n {vcm - 0.1} 126n {vcm - 0.1} 126.1n {vcm - 0.0483}
+ 136n {vcm - 0.0483} 136.1n {vcm - 0.1} 146n {vcm - 0.1} 146.1n {vcm - 0.04825} 156n {vcm - 0.04825}
+ 156.1n {vcm - 0.1} 166n {vcm - 0.1} 166.1n {vcm - 0.0482} 176n {vcm - 0.0482} 176.1n {vcm - 0.1}
+ 186n {vcm - 0.1} 186.1n {vcm - 0.04815} 196n {vcm - 0.04815} 196.1n {vcm - 0.1} 206n {vcm - 0.1}
+ 206.1n {vcm - 0.0481} 216n {vcm - 0.0481} 216.1n {vcm - 0.1} 226n {vcm - 0.1} 226.1n {vcm - 0.04805}
+ 236n {vcm - 0.04805} 236.1n {vcm - 0.1} 246n {vcm - 0.1} 246.1n {vcm - 0.048} 256n {vcm - 0.048}
+ 256.1n {vcm - 0.1} 266n {vcm - 0.1} 266.1n {vcm - 0.04795} 276n {vcm - 0.04795} 276.1n {vcm - 0.1}
+ 286n {vcm - 0.1} 286.1n {vcm - 0.0479} 296n {vcm - 0.0479} 296.1n {vcm - 0.1} 306n {vcm - 0.1}
+ 306.1n {vcm - 0.04785} 316n {vcm - 0.04785} 316.1n {vcm - 0.1} 326n {vcm - 0.1} 326.1n {vcm - 0.0478}
+ 336n {vcm - 0.0478} 336.1n {vcm - 0.1} 346n {vcm - 0.1} 346.1n {vcm - 0.04775} 356n {vcm - 0.04775}
+ 356.1n {vcm + 0.1} 366n {vcm + 0.1} 366.1n {vcm + 0.047875} 376n {vcm + 0.047875} 376.1n {vcm + 0.1}
+ 386n {vcm + 0.1} 386.1n {vcm + 0.048} 396n {vcm + 0.048} 396.1n {vcm + 0.1} 406n {vcm + 0.1}
+ 406.1n {vcm + 0.048125} 416n {vcm + 0.048125} 416.1n {vcm + 0.1} 426n {vcm + 0.1} 426.1n {vcm + 0.04825})
VINN inn_s 0 pwl(0 {vcm + 0.1} 66n {vcm + 0.1} 66.1n {vcm + 0.04845} 76n {vcm + 0.04845} 76.1n {vcm + 0.1}
+ 86n {vcm + 0.1} 86.1n {vcm + 0.0484} 96n {vcm + 0.0484} 96.1n {vcm + 0.1} 106n {vcm + 0.1}
+ 106.1n {vcm + 0.04835} 116n {vcm + 0.04835} 116.1n {vcm + 0.1} 126n {vcm + 0.1} 126.1n {vcm + 0.0483}
+ 136n {vcm + 0.0483} 136.1n {vcm + 0.1} 146n {vcm + 0.1} 146.1n {vcm + 0.04825} 156n {vcm + 0.04825}
+ 156.1n {vcm + 0.1} 166n {vcm + 0.1} 166.1n {vcm + 0.0482} 176n {vcm + 0.0482} 176.1n {vcm + 0.1}
+ 186n {vcm + 0.1} 186.1n {vcm + 0.04815} 196n {vcm + 0.04815} 196.1n {vcm + 0.1} 206n {vcm + 0.1}
+ 206.1n {vcm + 0.0481} 216n {vcm + 0.0481} 216.1n {vcm + 0.1} 226n {vcm + 0.1} 226.1n {vcm + 0.04805}
+ 236n {vcm + 0.04805} 236.1n {vcm + 0.1} 246n {vcm + 0.1} 246.1n {vcm + 0.048} 256n {vcm + 0.048}
+ 256.1n {vcm + 0.1} 266n {vcm + 0.1} 266.1n {vcm + 0.04795} 276n {vcm + 0.04795} 276.1n {vcm + 0.1}
+ 286n {vcm + 0.1} 286.1n {vcm + 0.0479} 296n {vcm + 0.0479} 296.1n {vcm + 0.1} 306n {vcm + 0.1}
+ 306.1n {vcm + 0.04785} 316n {vcm + 0.04785} 316.1n {vcm + 0.1} 326n {vcm + 0.1} 326.1n {vcm + 0.0478}
+ 336n {vcm + 0.0478} 336.1n {vcm + 0.1} 346n {vcm + 0.1} 346.1n {vcm + 0.04775} 356n {vcm + 0.04775}
+ 356.1n {vcm - 0.1} 366n {vcm - 0.1} 366.1n {vcm - 0.047875} 376n {vcm - 0.047875} 376.1n {vcm - 0.1}
+ 386n {vcm - 0.1} 386.1n {vcm - 0.048} 396n {vcm - 0.048} 396.1n {vcm - 0.1} 406n {vcm - 0.1}
+ 406.1n {vcm - 0.048125} 416n {vcm - 0.048125} 416.1n {vcm - 0.1} 426n {vcm - 0.1} 426.1n {vcm - 0.04825})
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
