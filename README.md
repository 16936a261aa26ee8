# BOORZA

BOORZA is the 1.5-bit first stage of a zero-crossing-based pipelined ADC in IHP SG13G2 (sg13_lv devices, 1.2 V, 100 MS/s). It samples a 0.8 Vpp differential input bottom-plate onto C_S and C_A, decides the stage code D with two trimmed StrongARM comparators, and then builds the residue

    Vres = 2 Vin - D Vref,    Vref = 0.4 V differential

without an opamp. A fast coarse ramp charges the output until a coarse zero-crossing detector, whose built-in offset anticipates its own loop delay, sees the top plates pass zero. A slower fine ramp of opposite sign then walks back, and the fine detector, whose built-in offset cancels the fine overshoot, opens the next stage's sampling switch (E2) at the crossing. The input and the C_A output switches are bootstrapped NMOS, and the C_A output switch is the next stage's input switch at half the width, so the two branches that load the output lag it alike at every level. A range detector on the residue and a background calibration engine (not built yet) keep the comparator thresholds trimmed.

```
            PHI1/PHI1E             DH, DL                         E2 to next stage
 INP,INN --[boot bottom-plate]+--------------------+              |
     |                        | C_S, C_A (4x4 CC)  |  X  +--[coarse ZCD, offset]--[coarse latch]--+
     +--[sub-ADC: 2 StrongARM, 4-bit trim]--> D    +-----+--[fine ZCD: R-load stages, mirror, slicer]--[fine latch]--E2
                                                   | OUT <--[coarse ramp I_C] <--[fine ramp I_F, opposite sign]
 REFP,REFN --[rppd ladder]--> taps, VCMX           |
                                                  OUTP,OUTN --> next-stage sampling capacitors (bench load)
                                                        +--> [range detector: 4 StrongARM] --> RH, RL, FH, FL
 CLK --[clock generator: PHI1, PHI1E, PHI2, PRESET, STROBE1, STROBE2]       IBIAS --[bias]--> ramps, detectors
```

## Results

All figures come from the schematic (no layout is drawn yet), from `signoff sim signoff/boorza.toml BENCH --corner CORNER` runs of the benches in benches/. The stage figures are from one run of the `stage` bench at tt (159 conversions of a slow ramp over the full scale). Rows that are not met stand in signoff/pending with their reasons.

| row | limit | figure | run | status |
|---|---|---|---|---|
| faulty conversions | 0 | 0 of 159 | stage, tt | met |
| residue nonlinearity, input-referred | 0.6 mV (extracted core) | 3.11 mV | stage, tt | not met |
| stage gain | 2 within 0.3 % | 1.917 | stage, tt | not met |
| sub-ADC threshold error after trim, coarse/fine offset included | 40 mV | 10.8 mV worst | trim, tt, 30 mismatch samples | met |
| sub-ADC threshold error before trim | printed | 38.1 mV worst | trim, tt, 30 mismatch samples | printed |
| input-referred noise at 85 C (estimate from .noise) | 200 uVrms | 334 uVrms (tt), 345 (ss_cold), 332 (ff_hot) | noise, 85 C | not met |
| power | 1.8 mW | 1.09 mW | stage, tt | met |
| SNDR of the 10-bit pipeline model | 55 dB | not built | | open |

Other figures of the same stage run at tt: mean reconstruction error 5.4 mV, largest held residue 376 mV, shortest fine phase 1.30 ns, latest E2 fall 3.74 ns after PHI2 rises (PHI2 is 4.67 ns long), residue offset 10.8, 11.6 and 10.2 mV for D = -1, 0 and +1. At ss_cold every conversion misses its crossing, and the run at ff_hot stopped on a time step, so the stage works at tt only so far. The residue plot of the tt run:

![held residue and reconstruction error at tt](doc/residue_tt.png)

One conversion in each sub-range of the same run shows the sequence. PHI2 rises about 0.5 ns after the sampling instant and the preset drives OUTP to VSS and OUTN to VDD, which takes the top-plate difference well below zero. The coarse ramp (EC high) then carries it through zero, and the coarse detector with its loop delay ends the phase about 0.2 V past zero at X. The fine ramp brings it back, and E2 falls as the top plates cross zero, about 0.9 ns before PHI2 falls.

![top plates, output and phases of one conversion a sub-range at tt](doc/waveforms_tt.png)

## Running it

The main job runs the whole stage on a slow differential ramp at the typical corner (about 15 minutes on one core), prints its figures and writes the residue plot and the waveform plot to doc/residue_tt.png and doc/waveforms_tt.png:

    make stage

The tests of the measurement code:

    make test

CI (.ci/run) installs what it uses, runs the tests and then `signoff run` on every configuration in signoff/. CI_TIME_PLACEHOLDER

The project needs the `signoff` command, which runs the benches at the corners of the specification and judges every figure against its limit. Only a run whose last line is SIGNOFF PASS is signed off. `make signoff` runs it whole, and signoff/pending lists every row, cell and fault that is not met or not built yet, with its reason.

Runs too long for CI are make targets, and their results are written into doc/recorded_runs.md: `make settings-check` (the solver settings against tighter ones), `make crossed` (each block's shortest bench at the crossed corners of corners/crossed.toml), `make stage-ss-hv` and `make stage-ss-hot` (the stage at ss with 1.32 V and with 85 C), `make trim_ss_cold`, `make trim_ff_hot`, `make trim_steps_corners` and `make range_corners`. `make short` runs the eleven-conversion stage bench at one corner.

Every bench is a plain ngspice deck in benches/. The sign-off tool supplies the models and corner parameters. To run a deck by hand, copy the kit's ngspice start-up file next to it and run it from that folder at the typical corner:

    cd benches
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b stage.sp

## Blocks

| cell | file | contents |
|---|---|---|
| stage | ip/stage.spice | top level |
| core | ip/core.spice | capacitors, both ramps, both detectors, both phase latches, preset switches, E2 |
| caps | ip/caps.spice | C_S and C_A, four 100 fF cap_cmim units each, 4x4 common centroid |
| sampler | ip/sampler.spice | bootstrapped input switches, top-plate switches, turn-off balance capacitors, reference switches, bootstrapped C_A output switches |
| ramp_coarse | ip/ramp_coarse.spice | cascoded sources, I_C = 0.5 mA a side |
| ramp_fine | ip/ramp_fine.spice | cascoded sources, I_F = 42 uA a side, steered under the cascodes |
| zcd_coarse | ip/zcd_coarse.spice | pair into a mirror and a skewed inverter, built-in offset before zero |
| zcd_fine | ip/zcd_fine.spice | two resistor-loaded stages, a mirror stage and a replica slicer, built-in offset, always on |
| phase_latch | ip/phase_latch.spice | phase latch armed once its detector has read not crossed, one AOI gate from trip to switch |
| strongarm, sub_adc, range_detector | ip/ | comparators with 4-bit capacitive trim of equal units |
| ladder, bias, clock_gen | ip/ | reference taps and VCMX, bias lines of their own for each ramp and detector, phase generator |

The benches are in benches/, one deck each, and signoff/boorza.toml lists them:

| bench | what it runs | figures |
|---|---|---|
| stage | the stage on a slow ramp over the full scale, 60 conversions | faulty_conversions, inl_mv, gain, power_mw, offsets per code, timing |
| stage_short | eleven conversions from -402 to +402 mV | the same |
| stage_mismatch | four conversions at the ends of the range, for the mismatch samples | faulty_conversions |
| noise | .noise of every term with its noise gain, at 85 C | input_uvrms, an estimate from .noise |
| trim | the sub-ADC, range and offset figures of one mismatch sample, then the calibration rule | threshold_error_mv, untrimmed_error_mv |
| sampler_tone | the sampler with its 50 ohm source and a full-scale 39 MHz tone | tracking_rms_mv, tracking_worst_mv, memory_mv |
| coarse_loop | coarse detector, latch and ramp on a ramp of X | coarse_loop_ns, coarse_end_mv, coarse_trip_mv |
| zcd_fine | fine detector on the fine phase's waveform | static and dynamic trip, delay, memory, arming |
| trim_steps, range | sub-ADC thresholds at five codes; range thresholds at three common modes | recorded in doc/recorded_runs.md |

## Python

boorza/ reads ngspice raw files, finds the conversions of a stage run, fits the residue (a best-fit line in each sub-range for the nonlinearity, one common slope for the gain) and counts faulty conversions. It also holds the reference model of the calibration rule and the trim bench. It needs numpy, with matplotlib for the plots and pytest for the tests, listed in requirements.txt. The residue fit is a plain least-squares fit in numpy, so scipy is not used.
