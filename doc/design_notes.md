# Design notes

Each entry is a failure met while designing the stage, with its cause and the fix. Figures are from the schematic at tt unless an entry says otherwise.

## Coarse ramp started 0.5 ns late
The first coarse ramp switched its cascode gates between VBPC and VDD through 1 um gates. Charging the 100 um cascode gate took about 0.5 ns and pulled VBPC down by a tenth of a volt, so the coarse current came up slowly. The cascodes now sit on their bias lines all the time, and a series switch at the output starves the branch while EC is low. The branch draws nothing when off and starts within a few tens of picoseconds.

## Coarse detector too slow with VCMX at 0.6 V
With the top plates at 0.6 V the NMOS input pair left only 50 mV across its tail, so the tail source sat in triode and the detector needed 0.32 ns past its trip point (a ramp of 0.62 V/ns at X). VCMX now comes from TAP6 at 0.7 V. The preset still keeps X inside the rails (0.33 to 1.02 V at 1.08 V) and the tail has about 0.15 V.

## Coarse loop delay above its budget
The coarse loop (detector, latch, switch) measures about 0.3 ns at tt against the 0.15 ns of the plan, so the coarse phase ends 0.19 to 0.24 V past zero at X instead of about 0.11 V. We first doubled I_F to 130 uA to shorten the fine phase. That doubled the fine overshoot and with it the part that varies with the residue: the held residue error spread over 70 mV within a sub-range (a stage gain near 1.77). Back at the plan's 65 uA the spread halved and the fine phase still ends about 1.6 ns before PHI2 falls at tt, so I_F stays at 65 uA. A faster coarse detector is still open.

## Residue error that grows with the residue
Within a sub-range the held residue error falls by 40 to 50 mV from one end to the other (stage gain near 1.85 at tt). Two terms add up. The fine detector trips later after a short fine phase, because it has had less time to recover from the coarse overshoot (9 mV at X over the sub-range). The next stage's sampling switches lag the fine ramp by 34 to 46 mV, and the lag depends on the output levels because their resistance does. Both scale with I_F. The gain and nonlinearity rows stay pending until the detector recovers faster and the lag is made smaller or linear.

## Phase latch too slow
The first latch ended the coarse phase through two SR gates and a three-input NOR, 0.22 ns after TRIPC. The switch drive ENB now comes from a NAND of the latch's set term, one gate after the trip, and the held state only keeps it off afterwards (0.12 ns). The start path (START to EN) went through an inverter and a weak NOR and took 0.3 ns, so ENB is now one NAND4.

## E2 glitch at the coarse crossing
Taking E2 from the fine latch's ENB made E2 fall for a few gate delays when the coarse phase ended, before the fine enable rose. The next stage would have sampled at the top of the coarse overshoot. E2 is now PHI2 and not DONE of the fine latch, which can only set after the latch is armed.

## Coarse phase started from a glitch
STARTC was PHI2 and not PRESET. PRESET rises about 0.09 ns after PHI2, so STARTC pulsed high at every PHI2 rise. A small latch (SEEN) now waits for PRESET to have risen, and STARTC rises only when PRESET falls.

## Held residue read through a slow top-plate switch
The bench's next-stage top-plate switches were 2 um NMOS with 0.6 V of gate drive, about 4 kohm against 400 fF. The top plates could not follow and the held residue read a fraction of OUT. They are now 16 um, about 300 ohm.

## Operating point of the whole stage failed
With CLK starting low the operating point is taken in PHI2, where the top plates and several capacitor nodes have no DC path, and ngspice gave up in gmin and source stepping. The stage bench now starts CLK high, so the operating point is taken in PHI1 with the top plates tied to VCMX.
