# BOORZA stage datasheet

BOORZA is the 1.5-bit first stage of a zero-crossing-based pipelined ADC in IHP SG13G2 (sg13_lv devices, 1.2 V, 100 MS/s). It samples a 0.8 Vpp differential input bottom-plate onto C_S and C_A (0.4 pF each, on each side), decides the code D in {-1, 0, +1} with two trimmed StrongARM comparators, and holds the residue

    Vres = 2 Vin - D Vref,    Vref = 0.4 V differential

on the next stage's sampling capacitors without an opamp. A coarse ramp and a fine ramp of opposite sign drive the output, two zero-crossing detectors end the two phases, and the fine detector's phase latch opens the next stage's top-plate switch (E2) at the crossing. A range detector flags residues beyond +-Vref/2, and a background calibration engine steps the comparators' 4-bit trims from those flags.

Every figure below names where it comes from: the schematic (transistors with estimated wire loads), the extracted layout (capacitance only), or the stage model. Unless a line says otherwise, the figures come from the CI run of commit 20b0626 (`signoff run signoff/boorza.toml` on a clean clone), on the schematic with the phase latch as extracted from its drawing and the drawn core's measured wire loads for the rest of the core. Rows that are not met are listed in signoff/pending with their reasons.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 85 C |
| input | 0.8 Vpp differential at 0.6 V common mode, from a 50 ohm source |
| reference REFP - REFN | 0.4 V differential (0.8 V and 0.4 V); the ladder draws about 97 uA from REFP to REFN |
| bias IBIAS | 20 uA into the stage |
| clock CLK | 100 MHz, 50 % to 53 % duty; 47 % is the aim, and at ss_cold it leaves PHI1 too little tracking (see Timing) |
| load on OUTP, OUTN | the next stage's sampling network (benches/next_stage.spice) |

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, slow resistors and capacitors) and ff_hot (ff, 1.32 V, 85 C, fast resistors and capacitors).

## Pins

| pin | direction | meaning |
|---|---|---|
| INP, INN | in | differential input |
| REFP, REFN | in | reference; the ladder makes the comparator taps and VCMX from it |
| IBIAS | in | bias current |
| CLK | in | stage clock; PHI1, PHI1E, PHI2, PRESET and the strobes are made inside |
| TRIMH[3:0], TRIML[3:0] | in | two's-complement trim codes of the upper and lower comparator, from the calibration engine |
| OUTP, OUTN | out | residue, to the next stage's sampling network |
| E2 | out | falls at the fine crossing and opens the next stage's top-plate switch |
| PHI2 | out | transfer phase, for the next stage's timing |
| PHI1 | out | tracking phase, the next stage's hold phase |
| DH, DL | out | stage code, D = +1 and D = -1, from about 1 ns after the sampling CLK fall to about 1 ns after the next CLK rise (see Timing) |
| RH, RL, FH, FL | out | residue above +Vref/4, below -Vref/4, above +Vref/2, below -Vref/2, strobed after PHI2 while PHI1 is high, latched as PHI1 falls and held until PHI1 rises again (see the range detector below) |
| VDD, VSS | supply | |

The calibration engine (rtl/calibration_engine.sv) is a separate logic block with the ports clk, rst_n, dh, dl, fh, fl, trim_high[3:0] and trim_low[3:0], clocked by CLK. At each CLK rise it takes the code of the conversion whose PHI2 is ending and the flags of the conversion before, and pairs those flags with the code it took one clock earlier. The README describes its rule.

## Timing

One conversion takes one CLK period of 10 ns. PHI1 tracks the input, and the falling edge of PHI1E, on the CLK falling edge, is the sampling instant. The comparators decide right after it. PHI2 rises an RC delay later and lasts until an RC delay after CLK rises, so it is longer than CLK low, and PHI1 starts again an RC delay after PHI2 has fallen. PRESET rises at the sampling instant and drives OUTP to PL (about 0.15 VDD) and OUTN to PH (about 0.9 VDD), just outside the residue range. Its pulse ends on an RC, when the sub-ADC's outputs open, and the preset switches hold OUT until the code is on the plates, so the C_A plates and the next stage's capacitors are on the levels too. Then both ramps start: the coarse ramp carries the top plates past zero, and the fine ramp, which runs against it from the start, returns them until E2 falls.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| PHI2 width with a 50 % CLK (ns), at least 5.6 at ss_cold | | 5.777 | | schematic, clock bench |
| PHI1 tracking, PHI1 rising to PHI1E falling (ns), at least 3.3 at ss_cold | | 3.392 | | schematic, clock bench |
| latest E2 fall after PHI2 rises (ns) | 3.73 | 4.89 | 3.03 | schematic, stage bench |
| least time from E2 to the fall of PHI2 (ns), at least 0.5 | 1.801 | 0.890 | 2.384 | schematic, stage bench |
| least time from E2 to the fall of PHI2, inputs beside both thresholds (ns), at least 0.5 | | 0.790 | | schematic, stage_threshold bench |
| latest code (CODEB falling) after PHI2 rises, inputs beside both thresholds (ns) | | 0.826 | | schematic, stage_threshold bench |
| shortest fine phase (ns) | 1.78 | 2.26 | 1.50 | schematic, stage bench |
| coarse loop delay (ns), limit 0.2, 0.12 at tt | 0.257 | 0.276 | 0.221 | schematic, coarse_loop bench, X driven at 0.6 V/ns |
| phase latch, TRIP rising to EN falling (ns), at most 0.15 | 0.073 | 0.123 | 0.050 | extracted phase latch, phase_latch bench |
| DH, DL held, after the sampling CLK fall (ns) | 0.94 to 6.06 | 1.36 to 6.63 | 0.72 to 5.79 | schematic, stage_short bench |
| RH, RL, FH, FL held, after the sampling CLK fall (ns) | 10.22 to 16.23 | 10.35 to 16.84 | 10.16 to 15.92 | schematic, stage_short bench, from the edges of PHI1 |
| calibration engine's inputs, least setup and hold at its CLK rise (ns), at least 3 and 0.2 | 4.06, 1.06 | 3.64, 1.63 | 4.28, 0.79 | schematic, stage_short bench |

At ss_cold the PRESET pulse ends 0.40 ns after PHI2 rises, 0.71 ns after the comparators are strobed, the code reaches the plates about 0.82 ns after PHI2 rises and the ramps start 0.3 ns after the code. The comparators hold their decisions through PHI2 and the code is read from them as soon as the preset has ended, so a comparator that decides late delays the code instead of leaving D = 0. Each comparator has help sources on its latch nodes while it is undecided, so even near its threshold it decides quickly: on the stage_threshold bench at ss_cold (inputs in 0.1 mV steps across both thresholds, which lie about 93.3 mV from zero there) the latest code comes 7 ps after the usual one, with 0.790 ns from the last E2 to the fall of PHI2, and on the sub_adc bench (outside CI on commit 20b0626) an input within 1 nV of the upper threshold gets its code 0.41 ns later than a clear one. In the stage the code comes later the closer the input: a stage probe outside CI on the same commit that closed on the lower threshold at ss_cold found it 0.43 ns late 7.6 nV from the threshold, and within 0.1 nV of it 0.67 ns late, when the conversion ended its transfer after PHI2 fell and its result lay about 1.8 mV (input-referred) off its neighbours'. At ss_cold an input within a few nanovolts of the lower threshold can therefore still end its transfer after PHI2 falls; the upper threshold was not probed this close. The code stays on DH and DL until the comparators reset as PHI1 rises, about 1 ns after the next CLK rise. The range detector strobes the held residue as PHI1 rises, its latches close as PHI1 falls with CLK and hold the flags until PHI1 rises again, so the calibration engine takes a conversion's code at the CLK rise that ends its PHI2 and its flags at the CLK rise after that. The flags' window in the table is counted from the edges of PHI1, because the flags themselves still read wrong (see Performance). The engine's constraints take its inputs as settled 7 ns after a CLK rise and held 0.2 ns after the next one.

The stage is meant for a CLK duty cycle of 47 % to 53 %. With a 47 % and a 53 % CLK the short stage bench at ss_cold and ff_hot finds every crossing, with at least 0.54 ns from E2 to the fall of PHI2 (`make duty`, doc/recorded_runs.md), but a 47 % CLK leaves PHI1 only 3.09 ns of tracking at ss_cold, under the 3.3 ns that keeps the memory of the previous conversion under 0.1 mV, so 50 % to 53 % is stated.

## Performance

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| faulty conversions, slow ramp of 60 | 0 | 0 | 0 | 0 | schematic, stage bench |
| residue nonlinearity, input-referred (mV) | 0.6 on the extracted core | 0.145 | 0.190 | 0.191 | schematic, stage bench |
| stage gain | 1.994 to 2.006 | 1.9969 | 1.9968 | 1.9973 | schematic, stage bench |
| input-referred noise at 85 C (uVrms) | 200 | 305 | 305 | 307 | schematic, an estimate from .noise |
| power (mW) | 1.8 at tt | 1.762 | 1.298 | 2.325 | schematic, stage bench |
| threshold error after trim, 30 mismatch samples (mV) | 40 | 16.76 | | | schematic, trim bench |
| faulty conversions over 10 mismatch samples | 0 | 0 | | | schematic, stage_mismatch bench |
| faulty conversions beside both thresholds, each after a residue near zero | 0 | | 0 | | schematic, stage_threshold bench |
| conversions with a wrong range flag, of 12 | 0 | 7 | 7 | 7 | schematic, stage_short bench |
| SNDR of the 10-bit pipeline, 39.93 MHz at -1 dBFS (dB) | 55 | 56.93 | 57.26 | 56.31 | model, its parameters from schematic block runs (model bench) |
| model against transistors, residue nonlinearity (mV) | 0.15 | 0.040 | 0.075 | 0.070 | model and schematic, stage bench |
| calibration bench failures | 0 | 0 | | | RTL in Icarus |
| calibration bench failures with the stage's output timing | 0 | 0 | | | RTL in Icarus, windows from the stage_short bench at tt |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow violations | 0 | 0 | | | OpenROAD flow of the calibration engine |
| worst setup slack, slow and fast corners, 5% derate (ns) | 0 or more | 0.427 | | | OpenROAD flow |
| worst hold slack, slow and fast corners, 5% derate (ns) | 0 or more | 0.119 | | | OpenROAD flow |

The power row holds at tt only; the figures at the other corners are printed for reference. Open in signoff/pending are noise, the range flags and the coarse loop. The model's SNDR at tt is 56.93 dB, with 82 uVrms from the stage gain against the ideal weight of 2.

The range flags are wrong because the range detector, strobed on PHI1, reads OUT after the switches on it have released, when OUT no longer holds the held residue (design notes). RH, RL, FH and FL should therefore not be used yet.

The phase latch is simulated from its extraction in every bench. The rest of the drawn core predates this revision, so the stage is not judged on its extraction now. The last extracted runs of the whole core, on the stage before this revision, are in doc/recorded_runs.md.

## Offsets before and after trim

The sub-ADC thresholds sit at +-100 mV at tt (the upper one at 100.37 mV on the sub_adc bench, outside CI on commit 20b0626); in the stage at ss_cold they lie about 93.3 mV from zero (stage_threshold bench). Over 30 mismatch samples at tt the worst threshold error, coarse/fine offset included, is 30.64 mV before trim and 16.76 mV at the trim code the calibration reaches (trim bench). In the worst sample after trim the FH range comparator sits 38 mV high, so FH rarely fires and the calibration leaves the upper code at 0. The trim steps were measured on the stage before this revision (7.8 mV at tt, 4.8 mV at ss_cold and 11.2 mV at ff_hot, recorded runs); the comparators' trim is unchanged.

The residue offset of each code, measured on the slow ramp as the mean error of the held residue against 2 Vin - D Vref, with Vref the reference at the stage's pins (398 mV; the ladder draws 97 uA through the bench's 10 ohm reference source), schematic, stage bench:

| code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| D = -1 | 0.98 | -4.71 | 4.51 |
| D = 0 | 0.61 | -5.15 | 4.34 |
| D = +1 | 0.17 | -5.62 | 4.19 |

## Noise

The noise bench combines .noise runs of each part with its noise gain to the input. It is an estimate, because ngspice has no periodic noise analysis. At 85 C, input-referred (uVrms, schematic):

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampling | 121 | 107 | 129 |
| next stage's sampling | 85 | 76 | 93 |
| transfer switches | 126 | 147 | 110 |
| fine detector | 197 | 205 | 187 |
| fine ramp | 127 | 109 | 148 |
| total | 305 | 305 | 307 |

## Area

| block | area | as reported by |
|---|---|---|
| charge-transfer core, drawn before this revision | 49,843 um2 | the bounding box of the layout (signoff/core.toml) |
| phase latch, drawn for this revision | 406 um2 | the bounding box of the layout (signoff/phase_latch.toml) |
| calibration engine | 15,038 um2 core area | the OpenROAD flow (flow bench) |

The rest of the stage (sampler, sub-ADC, range detector, ladder, bias, clock generator) is not drawn yet.

## Curves

The curves come from make targets on the design of commit 9935880, not from CI, which draws no plots. Held residue and reconstruction error against the input, slow ramp at tt (schematic, `make stage`):

![held residue and reconstruction error at tt](residue_tt.png)

Spectrum of the 10-bit pipeline built from the stage model at tt (model bench and `python3 -m boorza.pipeline` on its parameters, as `make model` does):

![model spectrum at tt](model_spectrum_tt.png)

Trim codes of the calibration engine after each window, from a forced +-50 mV comparator offset (`make calibration-png`, RTL in Icarus; rerun on the engine that keeps each code for one clock, it draws the same codes as before):

![calibration converging](calibration.png)

The drawn charge-transfer core, before this revision except its phase latches (`make layout-png`):

![the drawn core](core_layout.png)
