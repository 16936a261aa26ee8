# BOORZA

BOORZA is the 1.5-bit first stage of a zero-crossing-based pipelined ADC in IHP SG13G2 (sg13_lv devices, 1.2 V, 100 MS/s). It samples a 0.8 Vpp differential input bottom-plate onto C_S and C_A, decides the stage code D with two trimmed StrongARM comparators, and then builds the residue

    Vres = 2 Vin - D Vref,    Vref = 0.4 V differential

without an opamp. The output is preset to levels just outside the residue range, and a coarse ramp then charges it until a coarse zero-crossing detector sees the top plates pass zero. A smaller fine ramp of opposite sign runs from the same start, so the moment the coarse ramp stops it walks the top plates back, and the fine detector, whose built-in offset cancels the fine overshoot, opens the next stage's sampling switch (E2) at the crossing. The input and the C_A output switches are bootstrapped NMOS, and the C_A output switch is the next stage's input switch at half the width, so the two branches that load the output lag it alike at every level. A range detector on the residue and a background calibration engine in SystemVerilog keep the comparator thresholds trimmed.

```
            PHI1/PHI1E            DH, DL, DZ                      E2 to next stage
 INP,INN --[boot bottom-plate]+--------------------+              |
     |                        | C_S, C_A (4x4 CC)  |  X  +--[coarse ZCD, offset]--[coarse latch]--+
     +--[sub-ADC: 2 StrongARM, 4-bit trim,         +-----+--[fine ZCD: R-load stages, mirror, slicer]--[fine latch]--E2
     |   read once PRESET ends] --> DH, DL, DZ     | OUT <--[coarse ramp I_C] <--[fine ramp I_F, opposite sign, same start]
 REFP,REFN --[rppd ladder]--> taps, VCMX           |   <--[preset switches to PL, PH]
                                                  OUTP,OUTN --> next-stage sampling capacitors (bench load)
                                                        +--> [range detector: 4 StrongARM, strobed and latched on PHI1] --> RH, RL, FH, FL
 CLK --[clock generator: PHI1, PHI1E, PHI2, PRESET, STROBE1]   [rppd divider: PL, PH]   IBIAS --[bias]--> ramps, detectors
```

## Results

The stage's figures come from its schematic, with the phase latch as extracted from its drawing and, for the rest of the core, the wire loads that the drawn core's extraction measured on X, OUT, the C_A bottom plates and the core's own nets, from `signoff run signoff/boorza.toml`, which runs the benches in benches/ at the three corners of the specification. The rest of the drawn core predates this revision of the transfer, so signoff/core.toml does not match it to the schematic now (listed in signoff/pending). The table comes from the CI run of commit 20b0626 on a clean clone, whose design is that of this commit. The model rows come from the stage model with its parameters taken from schematic block runs at each corner. The power row holds at tt only. Rows that are not met stand in signoff/pending with their reasons. doc/datasheet.md gives the same figures with the timing, offsets and noise terms.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| faulty conversions, slow ramp of 60 | 0 | 0 | 0 | 0 | stage | met |
| faulty conversions, 12 from -402 to +402 mV and one at a threshold | 0 | 0 | 0 | 0 | stage_short | met (own row) |
| faulty conversions beside both thresholds, each after a residue near zero | 0 | | 0 | | stage_threshold | met (own row) |
| last E2 before PHI2 falls, inputs beside both thresholds (ns) | at least 0.5 | | 0.790 | | stage_threshold | met (own row) |
| residue nonlinearity, input-referred (mV) | 0.6 (extracted core) | 0.145 | 0.190 | 0.191 | stage | met on the schematic; the extracted core is not simulated |
| residue nonlinearity, stretch (mV) | 0.3 | 0.145 | 0.190 | 0.191 | stage | met on the schematic |
| stage gain | 1.994 to 2.006 | 1.9969 | 1.9968 | 1.9973 | stage | met |
| input-referred noise at 85 C, estimate from .noise (uVrms) | 200 | 304.6 | 304.5 | 307.4 | noise | not met |
| power (mW) | 1.8 at tt | 1.762 | | | stage | met |
| last E2 before PHI2 falls (ns) | at least 0.5 | 1.801 | 0.890 | 2.384 | stage | met (own row) |
| conversions whose range flags disagree with the held residue | 0 | 7 | 7 | 7 | stage_short | not met (own row) |
| calibration engine's inputs: least setup and hold at its CLK rise (ns) | at least 3 and 0.2 | 4.06, 1.06 | 3.64, 1.63 | 4.28, 0.79 | stage_short | met (own rows) |
| PHI2 at ss_cold, PHI1 tracking at ss_cold (ns) | at least 5.6 and 3.3 | | 5.777, 3.392 | | clock | met (own rows) |
| input tracking error, 39 MHz tone, rms (mV) | 0.15 | 0.0054 | 0.0238 | 0.0057 | sampler_tone | met (own row) |
| memory of the previous conversion, sampler alone (mV) | 0.1 | 0.0020 | 0.00003 | 0.0043 | sampler_tone | met (own row) |
| coarse loop delay (ns) | 0.2, and 0.12 at tt | 0.257 | 0.276 | 0.221 | coarse_loop | not met (own rows) |
| sub-ADC threshold error after trim, coarse/fine offset included (mV) | 40 | 16.76 worst of 30 samples | | | trim | met |
| sub-ADC threshold error before trim (mV) | printed | 30.64 worst of 30 samples | | | trim | printed |
| faulty conversions over mismatch samples | 0 | 0 in 10 samples | | | stage_mismatch | met (own row) |
| SNDR of the 10-bit pipeline model, 39.93 MHz at -1 dBFS (dB) | 55 | 56.93 | 57.26 | 56.31 | model | met |
| residue nonlinearity, model against transistors (mV) | 0.15 | 0.040 | 0.075 | 0.070 | stage | met |
| stage gain as the model takes it | 1.994 to 2.006 at tt | 1.9985 | | | model_transfer | met (own row) |
| calibration engine: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | calibration | met |
| calibration engine fed the stage's output timing: failed checks | 0 | 0 | | | calibration | met (own row) |
| calibration engine flow: violations, setup and hold slack (ns) | 0, 0, 0 | 0, 0.427, 0.119 | | | flow | met |
| calibration engine: core area (um2) | printed | 15038 | | | flow | printed |
| drawn phase latch: DRC errors, LVS, TRIP to EN falling (ns) | 0, match, 0.15 | 0, match, 0.073 | 0.123 | 0.050 | signoff/phase_latch.toml | met (own row on the extraction) |
| drawn core: DRC errors, LVS | 0, match | 0, no match | | | signoff/core.toml | LVS not met: the rest of the drawing predates this revision |

At ss_cold the sub-ADC's comparators decide slowest near their thresholds, which lie about 93.3 mV from zero there. Each comparator gets help sources on its latch nodes while it is undecided, and the code is read from the comparators themselves once the preset has ended. On the stage_threshold bench at ss_cold, with inputs in 0.1 mV steps across both thresholds, the latest code comes 7 ps after the usual one and 0.790 ns remain from the last E2 to the fall of PHI2 (CI run of commit 20b0626, schematic). Closer still, the code comes later: in a stage probe outside CI on the same commit that closed on the lower threshold at ss_cold, 0.43 ns late 7.6 nV from it, and within 0.1 nV of it 0.67 ns late, so that the conversion ended its transfer after PHI2 fell, about 1.8 mV (input-referred) off its neighbours. At ss_cold an input within a few nanovolts of the lower threshold can therefore still end its transfer after PHI2 falls (pending threshold_metastable); the upper threshold was not probed this close.

The residue offsets of D = -1, 0 and +1 on the slow ramp, against the reference at the stage's pins (398 mV), are 0.98, 0.61 and 0.17 mV at tt, -4.71, -5.15 and -5.62 mV at ss_cold and 4.51, 4.34 and 4.19 mV at ff_hot, so the three codes lie within 0.91 mV of each other at every corner.

The held residue of the slow-ramp run at tt, and its reconstruction error, (D Vref + Vres)/2 - Vin. This plot and the next come from `make stage` on the design of commit 9935880, not from CI, which draws no plots:

![held residue and reconstruction error at tt](doc/residue_tt.png)

One conversion in each sub-range of the same run shows the sequence. The preset starts at the sampling instant and drives OUTP to PL and OUTN to PH, and PHI2 rises about 0.3 ns later and connects the C_A plates and the next stage, which takes the top-plate difference well below zero. The preset switches hold OUT until the sub-ADC's code is on the plates, and the transfer starts: the coarse ramp (EC high) carries the top plates through zero, the coarse detector ends its phase 65 to 73 mV past zero at X, and the fine ramp, which has run against the coarse one from the start, brings them back until E2 falls, 3.2 to 3.7 ns after PHI2 rose.

![top plates, output and phases of one conversion a sub-range at tt](doc/waveforms_tt.png)

The noise estimate at tt and 85 C (schematic, same CI run) is 121 uV from sampling, 85 uV from the next stage's sampling, 126 uV from the transfer switches, 197 uV from the fine detector and 127 uV from the fine ramp, each with its noise gain, 305 uVrms in all. The fine detector is still the wide always-on cell, so this row is the next piece of work.

Runs outside CI are in doc/recorded_runs.md: the stage_threshold and sub_adc benches on the two former capture latches and on the sub-ADC read from its comparators, the stage_short bench with a 47 % and a 53 % CLK (every conversion finds its crossing at both, at ss_cold and ff_hot, on the design of commit 9935880), the breakdown of the residue error by its sources, and earlier runs on the stage before this revision (the drawn core's extraction, crossed corners, solver settings), each with the commit it ran on.

## Layout

The charge-transfer core (ip/core.spice with its capacitors, ramps, detectors and phase latches) is drawn by one KLayout script, layout/core.py, from the kit's device PCells and standard cells. `make layout` writes build/layout/core.gds, which is never committed, and `make layout-png` redraws the picture below. Every block is a stack of device rows. Above each row runs a channel with one Metal2 track for every net of that row, each terminal rises to its track on Metal3, and Metal3 lines on the block's right-hand side (the spine) join the channels and bring the ports to the block's top edge. The core places the blocks the same way, with each loop (ramp, phase latch, detector) in one row. X, OUT and the nets that hand the transfer from the coarse to the fine phase (DONEC, DONEF, EF, EFB) have short dedicated runs of their own, and the phase control gates and preset drivers stand on the coarse detector and the coarse latch. C_S and C_A sit in the 4x4 common-centroid array of ip/caps.spice inside a ring of dummies, with the top plates on TopMetal1 and each unit's bottom plate on its own Metal3 line under the units. The array stands beside the core's spine, so X reaches the detectors on short Metal4 runs. The detectors' input pairs are interdigitated about a common centroid with shorted dummies at the ends.

The drawing predates the second revision of the transfer (ramps from the same start, preset to PL and PH, split C_S plates, the start on the code), so it no longer matches the schematic, and its redraw is the next piece of layout work. The phase latch alone is redrawn for this revision, in two rows facing one channel (406 um2 instead of 1770 um2, with about half the wiring), and every stage bench simulates it from its extraction. signoff/phase_latch.toml judges it alone: zero DRC errors, an LVS match, its stop delay (TRIP to EN) on benches/phase_latch.sp with the coarse ramp's switches as its load, and a planted layout fault that LVS must catch. signoff/core.toml judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match against the schematic, the extraction (capacitance only), a planted layout fault that LVS must catch, and the coarse loop of the extracted core on benches/core_loop.sp.

![the drawn core](doc/core_layout.png)

## Running it

The main job installs the Python packages of requirements.txt if they are missing, runs the whole stage on a slow differential ramp at the typical corner with the stage model's transfer run beside it (about 23 minutes on one core), prints its figures and writes the residue plot and the waveform plot to doc/residue_tt.png and doc/waveforms_tt.png:

    make stage

The tests of the measurement code:

    make test

CI (.ci/run) installs what it uses, runs the tests, draws the core with `make layout` and then runs `signoff run` on every configuration in signoff/ (signoff/boorza.toml for the stage, signoff/core.toml for the drawn core and signoff/phase_latch.toml for the drawn phase latch). On a clean clone of commit 20b0626 with an empty HOME and 8 cores, `/usr/bin/time -v bash .ci/run` took 22 minutes (wall) and 135 CPU-minutes (user time), and exited 0 with boorza and core open and phase_latch passed; two later runs of the same design, on clean clones of commits edbe585 and 5abf8dc (documents and comments changed), took 26 minutes and 160 CPU-minutes and 26 minutes and 163 CPU-minutes with the same verdicts. The wall time is within the aim of 30 minutes, but the CPU time is over the aim of about 150 CPU-minutes in two of the three runs, so it stays open (signoff/pending, ci_time); on a 2-core machine the same CPU time would take a little over an hour (an estimate, not a run). In the first run the boorza benches took 1001 s together and its planted faults 262 s. By bench, one run each, from the times of the run's files: the stage bench about 11 minutes a corner, the model bench about 6, the trim bench's 30 mismatch samples 1 to 2 minutes each, the mismatch run's 10 samples about 1 minute each, stage_short and sampler_tone about 2 minutes a corner and stage_threshold about 5 minutes at ss_cold. The sub_adc, zcd_fine, trim_steps and range benches have no row and are not run in CI.

Besides ngspice, KLayout, Icarus Verilog, Yosys and OpenROAD-flow-scripts (in $FLOW_HOME), the project needs the `signoff` command, which runs the benches at the corners of the specification and judges every figure against its limit. Only a run whose last line is SIGNOFF PASS is signed off. `make signoff` runs it whole, and signoff/pending lists every row, cell and fault that is not met or not built yet, with its reason.

Runs too long for CI are make targets, and their results are written into doc/recorded_runs.md: `make duty` (the short stage bench at ss_cold and ff_hot with a 47 % and a 53 % CLK), `make breakdown` (the residue error split by its sources at tt and ff_hot), `make short-extracted` (the short stage bench on the drawn core's extraction, which waits for the core's redraw), `make settings-check` (the solver settings against tighter ones), `make crossed` (each block's shortest bench at the crossed corners of corners/crossed.toml), `make stage-ss-hv` and `make stage-ss-hot` (the stage at ss with 1.32 V and with 85 C), `make trim_ss_cold`, `make trim_ff_hot`, `make trim_steps_corners` and `make range_corners`. `make short` runs the twelve-conversion stage bench at one corner.

Every analog bench is a plain ngspice deck in benches/, and the command benches (stage, trim, model) run those decks on the corner's models and netlist. The sign-off tool supplies the models and corner parameters. To run a deck outside the sign-off, copy the kit's ngspice start-up file next to it and run it from that folder at the typical corner:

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
| ramp_coarse | ip/ramp_coarse.spice | cascoded sources, I_C = 0.3 mA, switched in series |
| ramp_fine | ip/ramp_fine.spice | cascoded sources, I_F = 46 uA, steered under the cascodes, the dump cut off while E2 is low |
| zcd_coarse | ip/zcd_coarse.spice | pair into a mirror and a skewed inverter, built-in offset before zero |
| zcd_fine | ip/zcd_fine.spice | two resistor-loaded stages, a mirror stage and a replica slicer, built-in offset, always on |
| phase_latch | ip/phase_latch.spice | phase latch armed once its detector has read not crossed, one AOI gate from trip to switch; drawn in layout/core.py and simulated from its extraction |
| strongarm, sub_adc, range_detector | ip/ | comparators with 4-bit capacitive trim of equal units |
| ladder, bias, clock_gen | ip/ | reference taps and VCMX, bias lines of their own for each ramp and detector, phase generator |
| core layout | layout/core.py | the KLayout script that draws the core; `make layout` |

The benches are in benches/, one deck each, and signoff/boorza.toml lists them:

| bench | what it runs | figures |
|---|---|---|
| stage | the stage on a slow ramp over the full scale, 60 conversions (a command, boorza/stage_bench.py, that runs benches/stage.sp and then the stage model's transfer deck at the same corner) | faulty_conversions, inl_mv, gain, power_mw, offsets per code, timing, model_inl_mv, model_error_mv |
| stage_short | eleven conversions from -402 to +402 mV and one at the lower threshold | the same, and where the code and the flags are held against the CLK rises (code_from_ns, code_to_ns, flags_from_ns, flags_to_ns, engine_setup_ns, engine_hold_ns) |
| stage_threshold | -93.7 to -92.9 mV each after -200 mV and +92.9 to +93.7 mV each after +200 mV, in 0.1 mV steps, at ss_cold | the same, and code_latest_ns, the latest fall of CODEB after PHI2 rises |
| stage_mismatch | four conversions at the ends of the range, for the mismatch samples | faulty_conversions |
| noise | .noise of every term with its noise gain, at 85 C | input_uvrms, an estimate from .noise |
| trim | the sub-ADC, range and offset figures of one mismatch sample, then the calibration rule | threshold_error_mv, untrimmed_error_mv |
| sampler_tone | the sampler with its 50 ohm source and a full-scale 39 MHz tone | tracking_rms_mv, tracking_worst_mv, memory_mv |
| coarse_loop | coarse detector, latch and ramp on a ramp of X | coarse_loop_ns, coarse_end_mv, coarse_trip_mv |
| core_loop | the drawn core alone (signoff/core.toml), its extraction on a ramp of X | coarse_loop_ns, coarse_end_mv, coarse_trip_mv |
| phase_latch | the drawn phase latch alone (signoff/phase_latch.toml), its extraction with the coarse ramp's switches as load | latch_start_ns, latch_arm_ns, latch_stop_ns, latch_stop_b_ns, latch_done_ns |
| zcd_fine | fine detector on the fine phase's waveform | static and dynamic trip, delay, memory, arming |
| trim_steps, range | sub-ADC thresholds at five codes; range thresholds at three common modes | recorded in doc/recorded_runs.md |
| model | the stage model's parameters from block runs at the corner (benches/model_residue.sp, the sub-ADC and range thresholds, benches/noise.sp, benches/sampler_tone.sp), then a 10-bit pipeline of the model with an ideal back end on a 39.93 MHz tone at -1 dBFS | sndr_db and its error terms, the parameters |
| calibration | the calibration engine's RTL in Icarus, in closed loop with the stage model, the same with the stage's output timing, and through reset | failures, timed_failures, unknown_outputs |
| flow | the stock OpenROAD flow on the calibration engine, slow and fast corners with a 5% derate | violations, setup_slack_ns, hold_slack_ns, area_um2 |

## Calibration engine

rtl/calibration_engine.sv is the background trim calibration, clocked by CLK with one conversion a clock. It reads the stage code (DH, DL) and the range flags FH and FL, and counts the events that say a comparator's threshold sits too high or too low. A conversion's flags are strobed only after its PHI2, so at each CLK rise the stage shows the code of the conversion whose PHI2 is ending and the latched flags of the conversion before. The engine keeps each code for one clock and pairs it with the flags it takes at the next rise:

| comparator | event | threshold | trim step |
|---|---|---|---|
| upper | FH with D = 0 | too high | -1 |
| upper | FL with D = +1 | too low | +1 |
| lower | FL with D = 0 | too low | -1 |
| lower | FH with D = -1 | too high | +1 |

After each window of 256 conversions (WINDOW_LOG2 = 8) each 4-bit two's-complement code (TRIMH, TRIML) moves one step toward balance. The codes saturate at -8 and +7 and never wrap. A positive TRIMH raises the upper threshold and a positive TRIML lowers the lower one, 8 mV a step at tt.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | CLK, one conversion a clock |
| rst_n | in | 1 | asynchronous reset, low; both codes go to 0 |
| dh, dl | in | 1 each | stage code, D = +1 and D = -1, of the conversion whose PHI2 ends after this edge |
| fh, fl | in | 1 each | residue above +Vref/2, below -Vref/2, of the conversion before |
| trim_high, trim_low | out | 4 each | TRIMH and TRIML, two's complement |

The calibration bench (`python3 -m boorza.calibration_bench`) runs two testbenches in Icarus Verilog, the first of them twice. The first, tests/calibration/engine_tb.py under cocotb, drives the engine with the stage model's D for a random input every clock, and with the FH and FL of the input before, with a comparator offset of +-50 mV or +-100 mV forced on either comparator. It checks each window's codes against the Python reference of the rule (boorza/calibration.py), against the code that cancels the offset and against the rails, and prints the number of failed checks. Its second test drives the four +-50 mV cases with each output high only in the window where the stage holds it, after the CLK fall that samples the conversion, as tests/cases/stage_windows_tt.json gives them from the stage_short bench at tt, and checks that the codes converge (row calibration_timed). The second testbench, tests/calibration/reset_tb.sv, resets the engine with unknown and random inputs and counts the output bits that are X or Z. `make calibration-png` draws the codes of the +-50 mV cases after each window:

![trim codes of the calibration engine bench after each window](doc/calibration.png)

`python3 -m boorza.flow` takes the engine through the PDK's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc: a 10 ns clock, a 5% derate on early and late paths, and the slow and fast corners repaired together. flow/timing.tcl then times the routed design with the flow's own extraction, one corner at a time, and the script prints the routing and antenna violations, the worst setup and hold slack over both corners and the core area. One nominal extraction of the routed design serves both corners, and the derate reaches the flow's clock-tree repair and the final timing but not its later repair steps, because the SDC that the flow writes after the clock tree drops it. The KLayout density and fill rules of the kit's deck were not run on the engine. Its work goes to build/flow/ and is never committed.

## Python

boorza/ reads ngspice raw files, finds the conversions of a stage run, fits the residue (a best-fit line in each sub-range for the nonlinearity, one common slope for the gain) and counts faulty conversions. It also holds the reference model of the calibration rule and the trim bench. boorza/model.py is the stage model, written as the stage's equations: the sampled input with its tracking error and memory, the two trimmed thresholds, and the residue G Vs - D (G - 1) Vref with one offset for each code, the part of the fine overshoot that moves with the residue, and noise. boorza/model_bench.py measures its parameters at the corner, boorza/pipeline.py builds the 10-bit pipeline and boorza/spectrum.py computes SNDR and SFDR of a coherent record. `make model` runs the model bench at one corner and draws its spectrum to doc/model_spectrum_tt.png. It needs numpy, with matplotlib for the plots, pytest for the tests and cocotb for the calibration bench, listed in requirements.txt, which `make test` and `make stage` install first. The fits are plain least-squares fits in numpy, so scipy is not used.

