* BOORZA stage, slow differential ramp over the full scale
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/ladder.spice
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
.param nconv=160 tstart=30n tend={tstart + nconv/fclk} span={0.995*vref}
.options method=gear reltol=1e-4 trtol=20
.tran 100p {tend}

* supplies and reference
* the reference reaches the pins through 10 ohm and a 100 pF bench decoupler
VVDD vdd 0 {vdd}
VREFP refp_s 0 {vcm + vref/2}
VREFN refn_s 0 {vcm - vref/2}
RREFP refp_s refp 10
RREFN refn_s refn 10
CREFP refp 0 100p
CREFN refn 0 100p
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg

* clock through 50 ohm with 50 ps edges
* CLK starts high, so the operating point is taken in PHI1 with every top plate tied to VCMX
VCLK clk_s 0 pulse({vdd} 0 {0.5/fclk} 50p 50p {0.5/fclk - 50p} {1/fclk})
RCLK clk_s clk 50

* input ramp from -span to +span through the source resistance
VINP inp_s 0 pwl(0 {vcm - span/2} {tstart} {vcm - span/2} {tend} {vcm + span/2})
VINN inn_s 0 pwl(0 {vcm + span/2} {tstart} {vcm + span/2} {tend} {vcm - span/2})
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}

* trim at code 0
VTRIM trim 0 0

XDUT inp inn refp refn ibias clk trim trim trim trim trim trim trim trim
+ outp outn e2 phi2 dh dl rh rl fh fl vdd 0 stage

* next stage at half scale, top plates opened by E2
XNEXT outp outn phi2 e2 vcmn nbp nbn ntp ntn vdd 0 next_stage
VCMN vcmn 0 {vcm}

.save v(inp) v(inn) v(xdut.phi1e) v(phi2) v(e2) v(xdut.xcore.ec) v(dh) v(dl) v(nbp) v(nbn) v(ntp) v(ntn)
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
write stage.raw vin phi1e phi2 e2 ec dh dl vres psup outp outn xp xn
.endc
.end
