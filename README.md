# BOORZA

BOORZA is the 1.5-bit first stage of a zero-crossing-based pipelined ADC in IHP SG13G2 (sg13_lv devices, 1.2 V, 100 MS/s). It samples a 0.8 Vpp differential input bottom-plate onto C_S and C_A, decides the stage code D with two trimmed StrongARM comparators, and then builds the residue

    Vres = 2 Vin - D Vref,    Vref = 0.4 V differential

without an opamp. A fast coarse ramp charges the output until a coarse zero-crossing detector sees the top plates pass zero by its built-in offset. A slower fine ramp of opposite sign then walks back, and the fine detector, whose built-in offset cancels the nominal fine overshoot, opens the next stage's sampling switch (E2) at the crossing. A range detector on the residue and a background calibration engine (not built yet) keep the comparator thresholds trimmed.

```
            PHI1/PHI1E             DH, DL                         E2 to next stage
 INP,INN --[TG bottom-plate]--+--------------------+              |
     |                        | C_S, C_A (4x4 CC)  |  X  +--[coarse ZCD, offset]--[coarse latch]--+
     +--[sub-ADC: 2 StrongARM, 4-bit trim]--> D    +-----+--[fine ZCD: R-load preamp, skewed inv]--[fine latch]--E2
                                                   | OUT <--[coarse ramp I_C] <--[fine ramp I_F, opposite sign]
 REFP,REFN --[rppd ladder]--> taps, VCMX           |
                                                  OUTP,OUTN --> next-stage sampling capacitors (bench load)
                                                        +--> [range detector: 4 StrongARM] --> RH, RL, FH, FL
 CLK --[clock generator: PHI1, PHI1E, PHI2, PRESET, STROBE1, STROBE2]       IBIAS --[bias]--> ramps, detectors
```

## Results

RESULTS_TABLE

## Running it

The main job runs the whole stage on a slow differential ramp at the typical corner, prints its figures and writes the residue plot to doc/residue_tt.png:

    make stage

The tests of the measurement code:

    make test

The project needs the `signoff` command, which runs the benches at the corners of the specification and judges every figure against its limit. Only a run whose last line is SIGNOFF PASS is signed off. `make signoff` runs it whole, and signoff/pending lists every row, cell and fault that is not met or not built yet, with its reason.

Every bench is a plain ngspice deck in benches/. The sign-off tool supplies the models and corner parameters. To run a deck by hand, copy the kit's ngspice start-up file next to it and run it from that folder at the typical corner:

    cd benches
    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b stage.sp

## Blocks

| cell | file | contents |
|---|---|---|
| stage | ip/stage.spice | top level |
| core | ip/core.spice | capacitors, both ramps, both detectors, both phase latches, preset switches |
| caps | ip/caps.spice | C_S and C_A, four 100 fF cap_cmim units each, 4x4 common centroid |
| sampler | ip/sampler.spice | input TGs, top-plate switches, reference switches, C_A output switches |
| ramp_coarse, ramp_fine | ip/ramp_*.spice | cascoded sources, I_C = 0.5 mA and I_F = 65 uA a side |
| zcd_coarse, zcd_fine | ip/zcd_*.spice | zero-crossing detectors with built-in offsets |
| phase_latch | ip/phase_latch.spice | phase latch armed once its detector has read not crossed |
| strongarm, sub_adc, range_detector | ip/ | comparators with 4-bit capacitive trim |
| ladder, bias, clock_gen | ip/ | reference taps and VCMX, bias from IBIAS, phase generator |

## Python

boorza/ reads ngspice raw files, finds the conversions of a stage run, fits the residue (a best-fit line in each sub-range for the nonlinearity, one common slope for the gain) and counts faulty conversions. It also holds the reference model of the calibration rule and the trim bench. It needs numpy and scipy (matplotlib for the plot), listed in requirements.txt.
