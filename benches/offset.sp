* BOORZA stage, residue offset at zero input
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
* trtol 10, tighter than the stage benches: at 20 one mismatch sample stopped on a time step at the first clock edge
.options method=gear reltol=1e-4 trtol=10
.tran 100p {2/fclk + 2.5n}

* the trim bench runs at tt only, where the operating point of the clocked stage converges
VVDD vdd 0 {vdd}
VINP inp_s 0 {vcm}
VINN inn_s 0 {vcm}
.include stage_fixture.spice

* the second conversion, whose ideal residue is zero, is read as PHI2 falls
.control
run
let vres = (v(nbp) - v(ntp)) - (v(nbn) - v(ntn))
meas tran held find vres when v(phi2)=0.6 fall=2
let residue_offset_mv = held * 1000
print residue_offset_mv
.endc
.end
