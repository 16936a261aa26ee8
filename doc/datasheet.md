# BOORZA stage datasheet

BOORZA is the 1.5-bit first stage of a zero-crossing-based pipelined ADC in IHP SG13G2 (sg13_lv devices, 1.2 V, 100 MS/s). It samples a 0.8 Vpp differential input bottom-plate onto C_S and C_A (0.4 pF each, on each side), decides the code D in {-1, 0, +1} with two trimmed StrongARM comparators, and holds the residue

    Vres = 2 Vin - D Vref,    Vref = 0.4 V differential

on the next stage's sampling capacitors without an opamp. A coarse ramp and a fine ramp of opposite sign drive the output, two zero-crossing detectors end the two phases, and the fine detector's phase latch opens the next stage's top-plate switch (E2) at the crossing. A range detector flags residues beyond +-Vref/2, and a background calibration engine steps the comparators' 4-bit trims from those flags.

Every figure below names where it comes from: the schematic (transistors with estimated wire loads), the extracted layout of the charge-transfer core (capacitance only), or the stage model. Unless a line says otherwise, the figures come from the CI run of commit 4f43b41 (`signoff run signoff/boorza.toml` and `signoff run signoff/core.toml` on a clean clone). Rows that are not met are listed in signoff/pending with their reasons.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 85 C |
| input | 0.8 Vpp differential at 0.6 V common mode, from a 50 ohm source |
| reference REFP - REFN | 0.4 V differential (0.8 V and 0.4 V); the ladder draws about 97 uA from REFP to REFN |
| bias IBIAS | 20 uA into the stage |
| clock CLK | 100 MHz, 47 % to 53 % duty (50 % in the sign-off) |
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
| DH, DL | out | stage code, D = +1 and D = -1, valid during PHI2 |
| RH, RL, FH, FL | out | residue above +Vref/4, below -Vref/4, above +Vref/2, below -Vref/2, strobed as PHI1 rises and valid until it falls (see the range detector below) |
| VDD, VSS | supply | |

The calibration engine (rtl/calibration_engine.sv) is a separate logic block with the ports clk, rst_n, dh, dl, fh, fl, trim_high[3:0] and trim_low[3:0]; the README describes its rule.

## Timing

One conversion takes one CLK period of 10 ns. PHI1 tracks the input, and the falling edge of PHI1E, on the CLK falling edge, is the sampling instant. The comparators decide right after it. PHI2 rises an RC delay later and lasts until an RC delay after CLK rises, so it is longer than CLK low, and PHI1 starts again an RC delay after PHI2 has fallen. PRESET pulses at the start of PHI2 and ends on an RC. It drives OUTP to PL (about 0.15 VDD) and OUTN to PH (about 0.9 VDD), just outside the residue range, while the sub-ADC's code is captured and applied as it ends. The coarse ramp, which has been running into the preset switches, then carries the top plates past zero, and the fine ramp, which runs against it from the start, returns them until E2 falls.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| latest E2 fall after PHI2 rises (ns) | 3.08 | 3.88 | 2.65 | schematic, stage bench |
| shortest fine phase (ns) | 1.69 | 1.18 | 1.50 | schematic, stage bench |
| coarse loop delay (ns), limit 0.2, 0.12 at tt | 0.194 | 0.232 | 0.185 | schematic, coarse_loop bench |
| coarse loop delay on the extracted core (ns), limit 0.2 | 0.261 | 0.356 | 0.225 | extracted core, core_loop bench |

## Performance

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| faulty conversions, slow ramp of 60 | 0 | 0 | 0 | 0 | schematic, stage bench |
| residue nonlinearity, input-referred (mV) | 0.6 on the extracted core | 0.191 | 1.212 | 0.178 | schematic, stage bench |
| stage gain | 1.994 to 2.006 | 1.9941 | 1.9946 | 1.9902 | schematic, stage bench |
| input-referred noise at 85 C (uVrms) | 200 | 306 | 321 | 310 | schematic, an estimate from .noise |
| power (mW) | 1.8 at tt | 1.747 | 1.271 | 2.307 | schematic, stage bench |
| threshold error after trim, 30 mismatch samples (mV) | 40 | 9.28 | | | schematic, trim bench |
| SNDR of the 10-bit pipeline, 39.93 MHz at -1 dBFS (dB) | 55 | 53.6 | 34.2 | 51.3 | model, its parameters from schematic block runs (model bench) |
| model against transistors, residue nonlinearity (mV) | 0.15 | 0.044 | 1.188 | 0.053 | model and schematic, stage bench |
| calibration bench failures | 0 | 0 | | | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| flow violations | 0 | 0 | | | OpenROAD flow of the calibration engine |
| worst setup slack, slow and fast corners, 5% derate (ns) | 0 or more | 2.777 | | | OpenROAD flow |
| worst hold slack, slow and fast corners, 5% derate (ns) | 0 or more | 0.121 | | | OpenROAD flow |

The power row holds at tt only; the figures at the other corners are printed for reference. Met are function, power, the threshold error, the calibration bench, the reset test and the flow's three rows. The others are open in signoff/pending. The model's SNDR at tt is set by an error of 529 uVrms, of which quantisation gives 226 uV, noise 277 uV, the stage gain against the ideal weight of 2 gives 204 uV and the unequal offsets of the three codes 159 uV. At ss_cold the D = 0 residue offset of about -27 mV dominates.

On the extracted core (capacitance only) the stage is not yet judged in CI. The recorded run `make short-extracted` of the same layout gave, on eleven conversions:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| faulty conversions | 0 | 11 | 0 |
| residue nonlinearity (mV) | 0.54 | not fitted | 0.11 |
| gain | 1.9950 | | 1.9897 |
| power (mW) | 1.823 | 1.323 | 2.397 |
| latest E2 after PHI2 rises (ns) | 4.65 | | 3.78 |

At ss_cold the fine phase starts 2.4 to 2.9 ns after PHI2 rises and does not end before PHI2 falls.

## Offsets before and after trim

The sub-ADC thresholds sit at +-100 mV. Over 30 mismatch samples at tt the worst threshold error, coarse/fine offset included, is 32.0 mV before trim and 9.28 mV at the trim code the calibration reaches (trim bench). A trim step is 7.8 mV at tt, 4.8 mV at ss_cold and 11.2 mV at ff_hot (model bench), so the trim spans about -63 to +55 mV at tt.

The residue offset of each code, measured on the slow ramp as the mean error of the held residue against 2 Vin - D Vref (schematic, stage bench):

| code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| D = -1 | -4.99 | -3.86 | -10.26 |
| D = 0 | -2.99 | -27.71 | -8.32 |
| D = +1 | -1.82 | -0.72 | -6.80 |

## Noise

The noise bench combines .noise runs of each part with its noise gain to the input. It is an estimate, because ngspice has no periodic noise analysis. At 85 C, input-referred (uVrms, schematic):

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| sampling | 121 | 108 | 129 |
| next stage's sampling | 85 | 76 | 93 |
| transfer switches | 121 | 173 | 104 |
| fine detector | 198 | 206 | 188 |
| fine ramp | 135 | 114 | 157 |
| total | 306 | 321 | 310 |

## Area

| block | area | as reported by |
|---|---|---|
| charge-transfer core, drawn | 49,843 um2 | the bounding box of the layout (signoff/core.toml) |
| calibration engine | 14,005 um2 core area | the OpenROAD flow (flow bench) |

The rest of the stage (sampler, sub-ADC, range detector, ladder, bias, clock generator) is not drawn yet.

## Curves

Held residue and reconstruction error against the input, slow ramp at tt (schematic, stage bench):

![held residue and reconstruction error at tt](residue_tt.png)

Spectrum of the 10-bit pipeline built from the stage model at tt (model bench):

![model spectrum at tt](model_spectrum_tt.png)

Trim codes of the calibration engine after each window, from a forced +-50 mV comparator offset (calibration bench, RTL in Icarus):

![calibration converging](calibration.png)

The drawn charge-transfer core:

![the drawn core](core_layout.png)
