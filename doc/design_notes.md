# Design notes

Each entry is a failure met while designing the stage, with its cause and the fix. Figures are from the schematic at tt unless an entry says otherwise.

## Coarse ramp started 0.5 ns late
The first coarse ramp switched its cascode gates between VBPC and VDD through 1 um gates. Charging the 100 um cascode gate took about 0.5 ns and pulled VBPC down by a tenth of a volt, so the coarse current came up slowly. The cascodes now sit on their bias lines all the time, and a series switch at the output starves the branch while EC is low. The branch draws nothing when off and starts within a few tens of picoseconds.

## Coarse detector too slow with VCMX at 0.6 V
With the top plates at 0.6 V the NMOS input pair left only 50 mV across its tail, so the tail source sat in triode and the detector needed 0.32 ns past its trip point (a ramp of 0.62 V/ns at X). VCMX now comes from TAP6 at 0.7 V. The preset still keeps X inside the rails (0.33 to 1.02 V at 1.08 V) and the tail has about 0.15 V.

## Coarse loop delay above its budget
The coarse loop (detector, latch, switch) measures about 0.3 ns at tt against the 0.15 ns of the plan, so the coarse phase ends 0.19 to 0.24 V past zero at X instead of about 0.11 V. We first doubled I_F to 130 uA to shorten the fine phase. That doubled the fine overshoot and with it the part that varies with the residue: the held residue error spread over 70 mV within a sub-range (a stage gain near 1.77). Back at the plan's 65 uA the spread halved and the fine phase still ends about 1.6 ns before PHI2 falls at tt, so I_F stays at 65 uA. A faster coarse detector is still open.

## Residue error that grows with the residue
On 12-conversion runs at tt with the first range detector, the held residue error fell by 40 to 50 mV from one end of a sub-range to the other (stage gain near 1.85). Two terms add up. The fine detector trips later after a short fine phase, because it has had less time to recover from the coarse overshoot (9 mV at X over the sub-range). The next stage's sampling switches lag the fine ramp by 34 to 46 mV, and the lag depends on the output levels because their resistance does. Both scale with I_F. The gain and nonlinearity rows stay pending until the detector recovers faster and the lag is made smaller or linear.

## Phase latch too slow
The first latch ended the coarse phase through two SR gates and a three-input NOR, 0.22 ns after TRIPC. The enable is now one NAND4 of START, not STOP, not DONE and the latch's own set term, so a trip reaches it one gate after the detector and the held state only keeps it off afterwards. The start path had gone through an inverter and a weak NOR and took 0.3 ns, and the same NAND4 shortened it too. A single weak NAND4 driving the 20 um PMOS switch turned that switch on slowly, which pulled the output common mode down, so EN and ENB now come from two inverters in a chain after it.

## E2 glitch at the coarse crossing
Taking E2 from the fine latch's ENB made E2 fall for a few gate delays when the coarse phase ended, before the fine enable rose. The next stage would have sampled at the top of the coarse overshoot. E2 is now PHI2 and not DONE of the fine latch, which can only set after the latch is armed.

## Coarse phase started from a glitch
STARTC was PHI2 and not PRESET. PRESET rises about 0.09 ns after PHI2, so STARTC pulsed high at every PHI2 rise. A small latch (SEEN) now waits for PRESET to have risen, and STARTC rises only when PRESET falls.

## Held residue read through a slow top-plate switch
The bench's next-stage top-plate switches were 2 um NMOS with 0.6 V of gate drive, about 4 kohm against 400 fF. The top plates could not follow and the held residue read a fraction of OUT. They are now 16 um, about 300 ohm.

## Operating point of the whole stage failed
With CLK starting low the operating point is taken in PHI2, where the top plates and several capacitor nodes have no DC path, and ngspice gave up in gmin and source stepping. Starting CLK high, so that the operating point is taken in PHI1 with the top plates tied to VCMX, was enough at tt but not at ss_cold (see below).

## Sub-ADC decisions missed PHI2
The first StrongARM took about 0.35 ns from STROBE1 to Q even with 50 mV of overdrive, against the 0.3 ns between STROBE1 and the rise of PHI2, so every conversion ran with D = 0. The comparator is now a lean StrongARM (22 devices with its trim) that decides in about 0.2 ns at tt and 0.5 ns at ss_cold, and the sub-ADC takes the decisions until PRESET falls. The code therefore reaches the C_S bottom plates up to 0.4 ns into the transfer phase. Until then the plates sit shorted as for D = 0, which keeps the top-plate difference negative at the start of the coarse phase for every code.

## Range detector load bent the residue
The first range detector sampled the residue on 15 fF capacitors during PHI2 and held 314 devices. With it in place the residue error changed by 70 mV across a sub-range, and it doubled the simulation time of the stage. The range comparators are now four plain StrongARMs with the residue on the signal pair and the taps on the reference pair. Their thresholds now follow the residue common mode away from tt, which stays open.

## Stage transient too slow for CI
The first whole-stage run took 2.8 s of CPU per simulated ns, about 75 minutes for 160 conversions. KLU fails on the PSP noise nodes. Three changes brought it to about 0.8 s per ns (21 minutes at tt): fewer devices in the comparators, a maximum time step of 100 ps instead of 10 ps, and trtol = 20. The last two moved the held residues by less than 0.7 mV against the default settings on a 12-conversion run.

## Operating point at ss_cold
At ss_cold ngspice found no operating point for the stage, with or without rshunt. The stage bench now ramps the supply up from zero and starts from rest, as the silicon would. The bias lines need 50 to 70 ns to settle, so the input ramp starts at 100 ns and the post script skips the conversions before it.

## Stage better at 1.32 V than at 1.2 V
At ff_hot the stage reaches a gain of 1.989 and 0.45 mV of nonlinearity, and at tt with 1.32 V instead of 1.2 V a 12-conversion run gives 1.982 and 0.42 mV, against 1.92 and 3 mV at tt. The residue error at 1.2 V is set by headroom, not by the process. Doubling the next stage's sampling switches took the 12-conversion run at tt to 1.974 and 0.5 mV, but the larger load made the fine phase 2.5 to 2.9 ns long and two conversions missed their crossing. The gain and nonlinearity rows stay open until the ramps, the detectors and the switches are resized for 1.2 V.

## No crossing at ss_cold
At ss_cold (1.08 V, -20 C) every conversion of the stage bench misses its crossing. The coarse loop is so slow there that the coarse phase ends about 0.47 V past zero at X, and the 65 uA fine ramp cannot bring it back before PHI2 falls. The sampler's gates, sized at tt, also reach several kohm at mid-supply at that corner. Both stay open with the row function.

## Fine phase starts with a relaxation
The top-plate difference does not fall linearly in the fine phase. Right after the coarse phase it falls at about 250 mV/ns, three times the fine ramp's own 81 mV/ns, and it slows to about 90 mV/ns near the crossing. The next stage's sampling capacitors lag OUT by about 40 mV behind their switches during the fast coarse ramp, and when the coarse current stops that charge redistributes with a time constant of about 0.25 ns. The fine detector therefore sees a slope near the crossing that depends on the size of the coarse overshoot, which depends on the residue. This is the main reason for the gain and nonlinearity misses at tt, and it points to lower and more linear resistance between OUT and the next stage.

## Sub-ADC threshold pulled toward zero by the tap kick
With the trim made symmetric (equal units on both latch nodes at code 0), both sub-ADC thresholds still sat 12 mV inside +-100 mV at tt. The bare comparator on ideal sources was centred to 0.1 mV, so the cause was outside it. As STROBE1 rises, the four reference gates kick TAP3 and TAP5 down by about 30 mV through the 200 fF of the ladder, while the signal gates sit behind the 50 ohm source. The reference pair then runs at a lower common mode than the signal pair and the reference difference counts for less. The old XC3, 3% longer than its mirror, had hidden this at tt only. The sub-ADC now puts 1 pF on each of TAP3 and TAP5, which brings the two kicks into balance, and code 0 sits within 1 mV of +-100 mV at tt, ss_cold and ff_hot (trim_steps bench, schematic).

## Trim step changes with the corner
The MOS-gate trim units give 7.8 mV a step at tt, but 4.8 mV at ss_cold and 11.2 mV at ff_hot (trim_steps bench, schematic). A unit counts only while its channel is inverted, and it stops counting as DP falls toward threshold, so the step follows the threshold voltage and the supply. Code 0 is centred at every corner because both nodes carry the same units, and the engine still finds its code, but at ss_cold the trim reaches only -38 to +34 mV. A linear trim (cap_cmim units behind switches) would hold the step and is left open.

## Range thresholds followed the residue common mode
The four range comparators took the residue on their signal pair and the ladder taps (0.6 V common mode) on their reference pair. At ss_cold the residue common mode is 0.54 V, so the two pairs ran at different overdrives, and a hand estimate put FH and FL 90 to 130 mV away from +-200 mV. The detector now couples each comparator gate to OUT through 20 fF and to a step node through 6.7 fF or 13.3 fF, and has a single input pair. The gates are reset to VDD while OUT is clamped to VDD during PHI1, and at STROBE2 the step nodes swing 0.3 V between TAP5 and TAP2. The threshold is then 0.3 V times a capacitor ratio, whatever the common mode of OUT or of the gates.

## OUT equaliser too weak at ss_cold
The first reset shorted OUTP to OUTN through a 3 um transmission gate. At ss_cold both of its devices see about 0.54 V of gate drive, close to threshold, and the gate left 50 mV between OUTP and OUTN at the end of the reset, which appeared in full as a threshold error. OUT is now clamped to VDD by two PMOS switches with the full supply as gate drive, and the gate nodes are reset to VDD as well, so no gate rises above VDD when the preset drives OUTN to the rail.

## Release step on OUT
When PHI2 falls, the channel charge of the switches on OUT lands on a node of only a few hundred femtofarads, and it grows with the level. In the range bench a switch like the C_A output switch moved the residue on OUT by +12% with a fast edge and by about +5% with a 1 ns edge. The range bench therefore gives each threshold as OUTP - OUTN 0.5 ns after STROBE2 rises. In the stage the effect is larger. On the stage_short run at tt (schematic, first version of the new detector), OUT 0.5 ns after PHI2 falls read about 1.17 times the held residue minus 46 mV. The fine ramp runs on past E2 for the loop delay, and the switches then release onto OUT. Any detector that reads OUT after PHI2 falls sees this, so in terms of the held residue FH trips near +210 mV and FL near -131 mV. That belongs to the transfer and stays open with it.

## Range comparator offset
The first capacitive detector used 0.3 um2 input devices to keep the series load on OUT small. Coupled through the 20 fF capacitors, with about half the signal reaching the gates, one of two mismatch samples at tt put FL more than 50 mV off and outside the trim bench's search. The input devices are now 0.8 um2 and the search spans +-96 mV. Three samples of the trim bench at tt still show up to 65 mV of range offset against the plan's 26 mV, and in one of them the calibration made the threshold error worse. A larger input pair costs load on OUT, so the offset stays open.

## Range detector load above 20 fF
With 0.8 um2 input devices the detector loads each OUT node with 28 fF while PHI2 is high, flat within 1.5% from 0.12 V to 1.02 V (a slow ramp on OUTP after one reset, tt, schematic). Each comparator gate adds about 6 fF in series with its 20 fF coupling capacitor, and the clamp drain about 4 fF. The load is linear but above the 20 fF asked of the detector. The old detector, four StrongARM gates straight on OUT, measured 19.2 to 20.6 fF on the same bench. Smaller input devices bring it under 20 fF and raise the range offset, so the two are traded against each other and stay open.
