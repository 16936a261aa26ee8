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

RANGE_TABLE

## Trim bench at tt

`make trim` (`signoff sim signoff/boorza.toml trim --corner tt`) runs the row's 30 mismatch samples. In this round only the first three samples ran to the end, because each one took about 4.5 minutes on a loaded machine. They are given here for what they show, and the full run is still to be made.

| sample | error after trim (mV) | error before trim (mV) | FH (mV) | FL (mV) | residue offset (mV) |
|---|---|---|---|---|---|
| 1 | 7.6 | 14.5 | 180.0 | -134.9 | 0.9 |
| 2 | 14.1 | 5.6 | 179.8 | -229.8 | -3.1 |
| 3 | 13.6 | 27.7 | 229.4 | -198.3 | 2.3 |

The limit is 40 mV after trim. The range comparators now carry up to 65 mV of offset (sample 1, FL), because their coupling capacitors pass only about half of the residue to the gates. In sample 2 that moved the settled code the wrong way, from 5.6 mV before trim to 14.1 mV after.

## Trim bench at ss_cold and ff_hot

`make trim_ss_cold` and `make trim_ff_hot` run the same bench at the other corners. TRIM_CORNERS
