# Recorded runs

These runs are too long for CI or sit outside its corners, so they are make targets whose results are written down here, failures included. Every figure comes from the schematic unless its section says it comes from the drawn core's extraction.

Most sections below were recorded on the stage before the second revision of the transfer (preset to the rails, a separate fine phase, the D = 0 short, PHI2 of 4.67 ns) and each says which commit it ran on. They were not rerun on the revised stage; the runs that were are the late-code runs of commits d735849 and 20b0626, the duty-cycle run, on the design of commit 9935880, and the breakdown, on that of commit 3b2cb2d, which come first.

## Late codes beside the thresholds

`signoff sim signoff/boorza.toml stage_threshold --corner ss_cold` and `signoff sim signoff/boorza.toml sub_adc --corner ss_cold` (and `--corner tt` for the sub_adc bench), schematic. The two capture latches ran with the bench of commit d735849 (the former one in a copy of the deck with only its subcircuit replaced); its inputs step from -96.9 to -95.5 mV and from +95.75 to +96.5 mV, around the thresholds as the capture latch placed them. The sub-ADC read from its comparators ran with the bench of commit 20b0626, whose inputs step from -93.7 to -92.9 mV and from +92.9 to +93.7 mV in 0.1 mV steps, because without the capture the thresholds at ss_cold lie about 93.3 mV from zero.

| figure | former capture latch (7b09290) | gated regenerating pair (d735849) | read from the comparators, help sources (20b0626) |
|---|---|---|---|
| stage_threshold: conversions without a crossing | 0 of 38 | 0 of 38 | 0 of 36 |
| stage_threshold: least time from E2 to the fall of PHI2 (ns) | 0.170 | 0.219 | 0.790 |
| stage_threshold: latest code after PHI2 rises, and the usual code (ns) | 1.747, 0.827 | 1.299, 0.855 | 0.826, 0.819 |
| stage_short at tt: power (mW) | 1.769 (commit 9935880) | 1.774 | 1.768 |
| sub_adc at ss_cold: latest code after the preset over the threshold search to 1 nV, and a clear decision's (ns) | 1.034, 0.171 | 1.646, 0.261 (run on commit dcde702, the same circuit) | 0.566, 0.159 |
| sub_adc at tt: the same (ns) | not run | not run | 0.112, 0.103 |
| sub_adc at ss_cold: supply current (uA) | not run | 32.4 | 31.5 |

The sub_adc bench drives the sub-ADC from ideal phases. On the former latch its threshold search found codes either about 0.2 ns or about 1.0 ns after the preset, from 0.6 mV off the threshold down to the end of the search. A precharged latch that was tried and not kept reached 1.78 ns there. With the comparators read directly but no help sources the search ended at 1.618 ns (clear code 0.159 ns, 26.5 uA), a step that was not kept alone. The stage probes behind the attempts in doc/design_notes.md ("Late code beside the thresholds at ss_cold") used stage_threshold's deck with four to eight inputs of their own, each after -200 or +200 mV. On the same design, a stage probe at ss_cold (outside CI, script outside the repository) ran a copy of stage_threshold's deck with two conversions after start-up, -200 mV and then the input, eight inputs at a time, each round keeping the part of the bracket where D changes, down to 0.1 nV. In that deck the lower threshold lies at -92.846 mV at the stage's source:

| distance from the threshold, side | code after PHI2 rises (ns) | E2 fall after PHI2 rises (ns) |
|---|---|---|
| far, D = -1 (-93.4 to -92.9 mV) | 0.821 | 4.97 |
| 3.3 uV, D = -1 | 0.890 | 5.08 |
| 0.26 uV, D = -1 | 1.047 | 5.29 |
| 53 nV, D = -1 | 1.143 | 5.40 |
| 7.6 nV, D = -1 | 1.254 | 5.53 |
| under 0.1 nV, D = -1 | 1.494 | no crossing before PHI2 falls (5.78 ns) |
| 0.1 to 8 nV, D = 0 | 1.22 to 1.49 | 4.80 to 5.10 |

The conversion without a crossing has a reconstruction error of -0.29 mV against about -2.07 mV for its neighbours (input-referred). With the kept design, stage_short at ss_cold and ff_hot has no faulty conversion (E2 margin 0.864 and 2.364 ns), and the stage bench at ss_cold reads an INL of 0.190 mV, a gain of 1.9968 and an E2 margin of 0.890 ns (runs outside CI on commit 20b0626's circuit).

## CLK duty cycle

`make duty` runs the stage_short bench (twelve conversions) at ss_cold and ff_hot with the CLK high for 47 % and for 53 % of the period, on the design of commit 9935880 (schematic with the phase latch as extracted from its drawing and the drawn core's wire loads). PHI2 is CLK low plus an RC delay, so a 53 % CLK shortens it by 0.3 ns.

| figure | ss_cold, 47 % | ss_cold, 53 % | ff_hot, 47 % | ff_hot, 53 % |
|---|---|---|---|---|
| faulty conversions of 12 | 0 | 0 | 0 | 0 |
| residue nonlinearity on these 12 (mV) | 1.77 | 0.50 | 0.108 | 0.128 |
| gain | 2.0062 | 1.9972 | 1.9962 | 1.9966 |
| least E2 margin before PHI2 falls (ns) | 1.16 | 0.54 | 2.65 | 2.06 |

Every conversion finds its crossing at both duty cycles. At 47 % the nonlinearity and the gain on this bench come from its twelfth input, at the lower threshold after +402 mV, which lies about 2 mV off the line of its code at ss_cold (pending item threshold_input); this bench has no row on them. A 47 % CLK also leaves PHI1 3.09 ns of tracking at ss_cold (clock bench), under the 3.3 ns of the tracking budget, and the sampler's memory was not measured there, so the datasheet states 50 % to 53 %. The range flags read clear in every conversion, as in every run of this design (row flag_errors).

## Residue error by its sources

`make breakdown` runs stage_short at tt and ff_hot and splits each conversion's residue error into the fine detector's dynamic trip, the overshoot from the trip to E2, the lag of the next stage's sample behind the C_A bottom plate, and the charge the capacitors define with X back at its trip (boorza/breakdown.py). Each part is fitted with one slope against the ideal residue and one offset per code, against the reference at the stage's pins. The design note "Gain and code offsets by their sources" gives the figures of this design.

## Sub-ADC trim steps

Written into this page in commit 07b79e1, from runs on the stage before the second revision; not rerun since.

`make trim_steps_corners` runs the `trim_steps` bench, which finds both sub-ADC thresholds at five trim codes with no mismatch. The upper threshold should sit at 100 mV + code x step, and the lower one mirrors it.

| code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| -8 | 38.2 | 63.2 | 11.9 |
| -1 | 91.7 | 96.1 | 88.6 |
| 0 | 100.3 | 100.9 | 100.3 |
| +1 | 107.1 | 105.2 | 110.2 |
| +7 | 155.7 | 135.1 | 180.1 |
| step | 7.83 | 4.79 | 11.21 |

The lower comparator gives the same figures with the sign changed to within 1.3 mV. Code 0 is centred within 1 mV at every corner, because both latch nodes carry the same trim units and the reference taps of the sub-ADC are decoupled (see the design notes). The step follows the corner, so the trim spans -63 to +55 mV at tt but only -38 to +34 mV at ss_cold.

## Range thresholds

Written into this page in commit 5523b81, from runs on the stage before the second revision; not rerun since.

The table below was made with a capacitively coupled range detector that is not in the stage: it cost about 0.09 mW at tt and put the stage over its power limit (see the design notes). The stage keeps four plain StrongARMs on OUT, whose thresholds still follow the residue common mode. With them `make range_corners` failed at tt and at ss_cold: the bench's searches read the flags at the timing of the capacitive detector, and the first search at VDD/2 - 30 mV stopped on a flag that was never set. At ff_hot it ran, and RH sat 15 mV (VDD/2 - 30 mV) to 23 mV (VDD/2) below its 100 mV, while FH and FL stayed within 3 mV. `make range_corners` runs the `range` bench at tt, ss_cold and ff_hot. It drives OUT through a switch like the C_A output switch during PHI2, releases it, and finds each threshold by bisection on the residue at three residue common modes. Each threshold is given as OUTP - OUTN just before the comparators fire, so it does not include the few percent by which the bench switch moves OUT as it opens. The limit is +-10 mV of +-100 mV and +-200 mV.

| threshold | residue common mode | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|---|
| RH (+100 mV) | VDD/2 - 30 mV | 101.2 (+1.2) | 99.5 (-0.5) | 103.4 (+3.4) |
| RH (+100 mV) | VDD/2 | 101.5 (+1.5) | 99.9 (-0.1) | 102.9 (+2.9) |
| RH (+100 mV) | VDD/2 + 30 mV | 100.5 (+0.5) | 98.6 (-1.4) | 102.8 (+2.8) |
| RL (-100 mV) | VDD/2 - 30 mV | -101.2 (-1.2) | -99.5 (+0.5) | -103.4 (-3.4) |
| RL (-100 mV) | VDD/2 | -101.5 (-1.5) | -99.9 (+0.1) | -102.9 (-2.9) |
| RL (-100 mV) | VDD/2 + 30 mV | -100.5 (-0.5) | -98.6 (+1.4) | -102.8 (-2.8) |
| FH (+200 mV) | VDD/2 - 30 mV | 200.0 (-0.0) | 197.9 (-2.1) | 202.4 (+2.4) |
| FH (+200 mV) | VDD/2 | 199.3 (-0.7) | 195.5 (-4.5) | 202.5 (+2.5) |
| FH (+200 mV) | VDD/2 + 30 mV | 199.2 (-0.8) | 194.0 (-6.0) | 203.2 (+3.2) |
| FL (-200 mV) | VDD/2 - 30 mV | -200.0 (+0.0) | -197.9 (+2.1) | -202.4 (-2.4) |
| FL (-200 mV) | VDD/2 | -199.3 (+0.7) | -195.5 (+4.5) | -202.5 (-2.5) |
| FL (-200 mV) | VDD/2 + 30 mV | -199.2 (+0.8) | -194.0 (+6.0) | -203.2 (-3.2) |

Worst error: 1.5 mV at tt, 6.0 mV at ss_cold, 3.4 mV at ff_hot.

Every threshold meets the limit at every corner and common mode. Over the 60 mV of common mode a threshold moves by 4 mV at most (FH and FL at ss_cold), where a hand estimate for the old detector gave 90 to 130 mV at ss_cold.

## Trim bench at tt

Written into this page in commit 772f3d2, from runs on the stage before the second revision; not rerun since.

`make trim` runs the row's 30 mismatch samples. In the first round with the new trim only three samples ran, with the capacitively coupled range detector, which is no longer in the stage. The row's figure at tt now comes from the full sign-off run, which is in the README.

## Trim bench at ss_cold and ff_hot

Written into this page in commit 421b619, from runs on the stage before the second revision; not rerun since.

`make trim_ss_cold` and `make trim_ff_hot` run the same bench at the other corners. The bench starts with benches/offset.sp, a whole-stage run for the residue offset, whose operating point is taken with the clock running. Until this commit the offset deck's own `.param vdd=1.2` line came after the corner's parameters and overrode them, so the earlier runs at these corners were made at 1.2 V. The bench now drops a deck's corner parameters, and both corners were run again on two samples each (`signoff sim signoff/boorza.toml trim --corner ss_cold --samples 2`, and the same at ff_hot), on the schematic.

| corner | result |
|---|---|
| ss_cold (1.08 V) | failed in both samples: ngspice finds no operating point for the stage in offset.sp (gmin and source stepping fail), so no threshold was measured |
| ff_hot (1.32 V) | error after trim 2.06 and 5.69 mV, before trim 10.4 and 12.6 mV, residue offset -15.8 and -11.0 mV, FH 178 to 200 mV and FL -184 to -169 mV |

The operating point of the whole stage does not converge at ss_cold, as the stage bench found before it was changed to ramp the supply from zero. The offset deck keeps its operating point because a supply ramp needs about 60 ns of settling, which would take the 30-sample row at tt well past its time budget.

## Solver settings

`make settings-check` runs the stage_short bench at tt twice, with the project's settings (trtol = 20, 100 ps maximum step) and with trtol = 1 and a 10 ps maximum step, and prints the largest change of a held residue. Three settings in between were run the same way from the command line. All runs are of the schematic at commit 99ef0bd, whose transfer is the present one except for the fine detector and the range detector.

| trtol | maximum step | largest change of a held residue | run time against the project's settings |
|---|---|---|---|
| 20 | 100 ps | 0.91 mV (0.36 to 0.91 mV over the 11 conversions) | 1 |
| 7 | 100 ps | 0.64 mV | about 1.3 |
| 20 | 20 ps | 0.39 mV | about 1.3 |
| 7 | 30 ps | 0.23 mV | about 1.3 |

None of them reaches the 0.05 mV that the stage's figures need, and the tightest run took about twice as long as the project's. Most of the change is common to all conversions (about 0.6 mV with the project's settings), which moves the residue offset but not the gain or the nonlinearity, and the rest is about +-0.3 mV from one conversion to the next. The benches keep trtol = 20 and 100 ps, so the CI fits within its time, and the item stays open.

## Stage at ss with 1.32 V and with 85 C

Written into this page in commit 5523b81, from runs on the stage before the second revision; not rerun since.

`make stage-ss-hv` and `make stage-ss-hot` run the slow-ramp stage bench (60 conversions) at ss with the supply at 1.32 V (at -20 C) and at ss with 85 C (at 1.08 V). Both ran on the schematic of the present stage.

| figure | ss, 1.32 V, -20 C | ss, 1.08 V, 85 C |
|---|---|---|
| faulty conversions | 0 of 60 | 0 of 60 |
| residue nonlinearity | 0.16 mV | 0.45 mV |
| gain | 1.9964 | 1.9965 |
| latest E2 after PHI2 rises | 3.11 ns | 3.89 ns |
| shortest fine phase | 1.58 ns | 1.87 ns |
| residue offset for D = -1, 0, +1 | -3.1, -0.6, +0.1 mV | +2.0, +4.9, +4.9 mV |
| power | 1.90 mW | 1.36 mW |

Every E2 fell inside PHI2, as the bench counts a later one as a missed crossing. The margin to the end of PHI2 was not measured in these runs.

## Crossed corners

Written into this page in commit 5523b81, from runs on the stage before the second revision; not rerun since.

`make crossed` runs each block's shortest bench at four corners that cross the ranges of the specification (corners/crossed.toml): ss at 1.32 V and -20 C (ss_cold_hv), ff at 1.08 V and 85 C (ff_hot_lv), ss transistors with fast passives at 1.08 V and -20 C (ss_bcs), and ff transistors with slow passives at 1.32 V and 85 C (ff_wcs). All figures are from the schematic of the present stage, except that the D = 0 plates were not yet tied to VMID in the stage_short runs.

| bench, figure | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|
| stage_short, faulty conversions | 0 | 0 | 0 | 0 |
| stage_short, residue nonlinearity | 0.13 mV | 0.71 mV | 0.29 mV | 0.21 mV |
| stage_short, gain | 1.997 | 1.981 | 1.997 | 1.991 |
| stage_short, latest E2 | 3.09 ns | 2.95 ns | 4.23 ns | 2.65 ns |
| coarse_loop, loop delay | 0.204 ns | 0.188 ns | 0.233 ns | 0.185 ns |
| coarse_loop, coarse end at X | 103 mV | 57 mV | 107 mV | 86 mV |
| zcd_fine, static trip at X | 23.9 mV | 30.9 mV | 22.4 mV | 32.9 mV |
| zcd_fine, delay | 0.48 ns | 0.44 ns | 0.55 ns | 0.41 ns |
| zcd_fine, memory over coarse ends of 60 to 250 mV | 0.32 mV | 0.55 mV | 0.29 mV | 0.51 mV |
| trim_steps, code 0 of the upper threshold | 99.1 mV | 100.9 mV | 100.3 mV | 100.9 mV |
| sampler_tone, tracking error rms | 0.016 mV | 0.011 mV | 0.030 mV | 0.012 mV |
| sampler_tone, memory | 0.045 mV | 0.050 mV | 0.025 mV | 0.057 mV |

Every block works at every crossing, and the stage finds every crossing. Three figures miss: the stage's nonlinearity and gain at ff_hot_lv (0.71 mV and 1.981, listed as crossed_ff_hot_lv in signoff/pending) and the coarse loop at ss_bcs (0.233 ns, within the coarse_loop_delay row's open item). The fine detector's memory rose from 0.09 mV to 0.3 to 0.55 mV when its built-in offset was raised to +29 mV to centre the residue offsets over the corners, which is one cause of the remaining nonlinearity.

## Stage on the extracted core
Written into this page in commit 6463561, on the layout and stage before the second revision; the layout no longer matches the revised schematic, so the target waits for the core's redraw.

`make short-extracted` runs the eleven-conversion stage bench with corners/extracted.toml, which takes the drawn core's extraction (capacitance only) in place of its schematic. The target writes a copy of the deck and of ip/stage.spice into build/ without the estimates of the core's own wiring (8 fF on each side of X and 25 of the 45 fF on each side of OUT), because the extraction carries that wiring. On the layout of commit 6463561 it gave:

| corner | faulty of 11 | INL (mV) | gain | power (mW) | note |
|---|---|---|---|---|---|
| tt | 0 | 0.54 | 1.9950 | 1.823 | E2 falls up to 4.65 ns after PHI2 rises, and PHI2 falls at 4.67 ns |
| ss_cold | 11 | not fitted | | 1.323 | the fine phase starts 2.4 to 2.9 ns after PHI2 rises and cannot finish |
| ff_hot | 0 | 0.11 | 1.9897 | 2.397 | latest E2 3.78 ns after PHI2 |

The stage therefore converts on the extraction at tt and ff_hot, but at tt it leaves no margin before PHI2 falls and draws more than the 1.8 mW limit, and at ss_cold it finds no crossing in time. The same bench with the stage's wire estimates kept on top of the extraction (the deck of signoff/boorza.toml) gave 2 faulty conversions at tt. On the core_loop bench (signoff/core.toml) the coarse loop takes 0.261, 0.356 and 0.225 ns at tt, ss_cold and ff_hot on the extraction, against 0.198, 0.267 and 0.180 ns on the core's schematic. The causes and the drawings tried are in doc/design_notes.md.
