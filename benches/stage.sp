* BOORZA stage, slow differential ramp over the full scale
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
.param nconv=60 tstart=60n tend={tstart + nconv/fclk + 8n} span={0.995*vref}
.options method=gear reltol=1e-4 trtol=20
.tran 100p {tend} uic

* supply
* The supply ramps up from zero and the run starts from rest (uic), because the operating point of the
* clocked stage fails at ss_cold. The bias lines settle within about 40 ns, so the ramp starts at 60 ns
* and the post script skips the conversions before it.
VVDD vdd 0 pwl(0 0 1n {vdd})

* input ramp from -span to +span
VINP inp_s 0 pwl(0 {vcm - span/2} {tstart} {vcm - span/2} {tend} {vcm + span/2})
VINN inn_s 0 pwl(0 {vcm + span/2} {tstart} {vcm + span/2} {tend} {vcm - span/2})
.include stage_fixture.spice

.save v(inp) v(inn) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
+ v(refp) v(refn)
+ v(rh) v(rl) v(fh) v(fl)
+ v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vvdd) i(vrefp) i(vrefn) v(vdd) v(refp_s) v(refn_s)

.control
run
let vin = v(inp) - v(inn)
let phi1e = v(xdut.phi1e)
let ec = v(xdut.xcore.ec)
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
let psup = -(v(vdd)*i(vvdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn))
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vref = v(refp) - v(refn)
write stage.raw vin phi1e phi2 e2 ec dh dl vres psup outp outn xp xn rh rl fh fl vref
.endc
.end
