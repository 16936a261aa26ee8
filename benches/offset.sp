* BOORZA stage, residue offset at zero input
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
.options method=gear reltol=1e-4 trtol=20
.tran 100p {2/fclk + 1n}

VVDD vdd 0 {vdd}
VREFP refp_s 0 {vcm + vref/2}
VREFN refn_s 0 {vcm - vref/2}
RREFP refp_s refp 10
RREFN refn_s refn 10
CREFP refp 0 100p
CREFN refn 0 100p
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg
VCLK clk_s 0 pulse({vdd} 0 {0.5/fclk} 50p 50p {0.5/fclk - 50p} {1/fclk})
RCLK clk_s clk 50
VINP inp_s 0 {vcm}
VINN inn_s 0 {vcm}
RINP inp_s inp {rsource}
RINN inn_s inn {rsource}
VTRIM trim 0 0

XDUT inp inn refp refn ibias clk trim trim trim trim trim trim trim trim
+ outp outn e2 phi2 dh dl rh rl fh fl vdd 0 stage
XNEXT outp outn phi2 e2 vcmn nbp nbn ntp ntn vdd 0 next_stage
VCMN vcmn 0 {vcm}

* the second conversion, whose ideal residue is zero, is read as PHI2 falls
.control
run
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
meas tran held find vres when v(phi2)=0.6 fall=2
let residue_offset_mv = held * 1000
print residue_offset_mv
.endc
.end
