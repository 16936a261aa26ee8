# Recorded runs

These runs are too long for CI or sit outside its corners, so they are make targets whose results are written down here, failures included. Every figure comes from the schematic (no layout is drawn yet).

## Sub-ADC trim steps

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

`make range_corners` runs the `range` bench at tt, ss_cold and ff_hot. It drives OUT through a switch like the C_A output switch during PHI2, releases it, and finds each threshold by bisection on the residue at three residue common modes. Each threshold is given as OUTP - OUTN just before the comparators fire, so it does not include the few percent by which the bench switch moves OUT as it opens. The limit is +-10 mV of +-100 mV and +-200 mV.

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

`make trim` (`signoff sim signoff/boorza.toml trim --corner tt`) runs the row's 30 mismatch samples. In this round only the first three samples ran to the end, because each one took about 4.5 minutes on a loaded machine. They are given here for what they show, and the full run is still to be made.

| sample | error after trim (mV) | error before trim (mV) | FH (mV) | FL (mV) | residue offset (mV) |
|---|---|---|---|---|---|
| 1 | 7.6 | 14.5 | 180.0 | -134.9 | 0.9 |
| 2 | 14.1 | 5.6 | 179.8 | -229.8 | -3.1 |
| 3 | 13.6 | 27.7 | 229.4 | -198.3 | 2.3 |

The limit is 40 mV after trim. The range comparators now carry up to 65 mV of offset (sample 1, FL), because their coupling capacitors pass only about half of the residue to the gates. In sample 2 that moved the settled code the wrong way, from 5.6 mV before trim to 14.1 mV after.

## Trim bench at ss_cold and ff_hot

`make trim_ss_cold` and `make trim_ff_hot` run the same bench at the other corners. It starts with benches/offset.sp, a whole-stage run for the residue offset, whose operating point is taken with the clock running. Two samples were run at each corner.

| corner | result |
|---|---|
| ss_cold | failed in both samples: ngspice found no operating point for the stage in offset.sp (gmin and source stepping failed, trouble with node refp), so no threshold was measured |
| ff_hot | ran in both samples: error after trim 7.9 and 7.8 mV (14.6 mV at most before trim), residue offset -16.1 and -19.9 mV, FL at -140.9 mV in sample 1 |

The operating point of the whole stage does not converge at ss_cold, as the stage bench found before it was changed to ramp the supply from zero. The offset deck keeps its operating point because a supply ramp needs about 100 ns of settling, and that would take the bench well past its time budget. It will be revisited once the transfer has been reworked.

## Stage with the new detector

The `stage_short` bench at tt ran with the final detector in place, to check that the OUT clamp during PHI1 and the new load do not upset the transfer. No run with the old detector was made on this bench, so the figures can only be compared with the slow-ramp stage bench in the README.

| figure | stage_short, tt |
|---|---|
| faulty conversions | 0 of 11 |
| residue nonlinearity | 2.20 mV |
| gain | 1.912 |
| power | 1.18 mW |
| residue offset for D = -1, 0, +1 | 12.0, 11.3, 3.3 mV |

Against a run with the first version of the detector, which shorted OUTP to OUTN instead of clamping both to VDD, the power rose by 47 uW and the gain fell from 1.920 to 1.912. OUTP is now pulled from VDD to VSS in every preset.
