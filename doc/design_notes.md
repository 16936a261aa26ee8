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

## Coarse loop bench
The coarse loop now has its own bench, benches/coarse_loop.sp. It drives the top plates with a bench ramp of 0.6 V/ns differential around VCMX = 0.72 V (through 50 ohm into 0.8 pF a side), loads OUTP and OUTN with 1 pF each from 0.6 V, and starts the phase 0.4 ns before X passes zero. A DC sweep of X in the same run gives the detector's static trip point (TRIPC at VDD/2 with the latch cleared). The loop delay runs from X passing that point to the mean coarse current of the two sides falling to half of its value at that instant. The coarse end is X at the same instant. Every measure is checked, and the run stops with an error if one of them found nothing.

On this bench the first cut took 0.35 ns at tt and 0.29 ns at ff_hot. At ss_cold its coarse current was still coming up when X crossed, so that figure says little.

## Phase latch had four gates on the trip path
TRIP reached the PMOS switch through a NAND2, the NAND4 and two inverters, about 0.2 ns at tt. The enable is now one AOI gate built from devices, EN = not (ARM and TRIP, or OFF), with OFF = not (START and not STOP and not DONE). A trip reaches the NMOS switches one gate after the detector and the PMOS switches one inverter later. The DONE latch and the arming are unchanged and sit off the trip path. The pull-up of the AOI goes through OFF in series with ARM or TRIP, and both of those are 4 um. With a minimum TRIP device the start was slow, because ARM sets two gates after START and leaves TRIP alone to finish the pull-up. The same cell still runs the fine phase. A stale TRIP at START does not end the phase, STOP ends it, and DONE holds EN low after TRIP falls again (checked with a driven TRIP at tt).

## Coarse detector pair starved by its threshold
The short NMOS of the kit has a much higher threshold than the long one. At 0.5 V of gate drive a 1 um device at L = 0.13 um carries 4.3 uA at tt and 0.6 uA at ss_cold, against 14 uA and 5.4 uA at L = 0.3 um. With the first pair at L = 0.13 um the tail node sat at 0.1 V at tt and the tail source was in triode, so doubling its units changed nothing. The pair is now 17 against 14 fingers of 1 um at L = 0.3 um with a 480 uA tail. The detector now works from 0.55 to 0.8 V of X common mode at ss_cold (nominal run, no mismatch), with a loop of 0.30 ns at 0.55 V (the tail is in triode there) and 0.23 ns at 0.8 V.

## Coarse loop still above its budget
The loop now takes 0.20 ns at tt and 0.24 ns at ss_cold against 0.12 and 0.2 ns. About 0.1 ns of it is the mirror output node of the detector. It rests near VDD and has to fall about 0.5 V to the output inverter, and with about 3 mS into 30 fF that takes 0.1 ns whatever the tail current. We tried three other first stages on the bench at tt, none of them kept:

| first stage | loop at tt | why not kept |
|---|---|---|
| wider pair, larger mirror, 480 to 640 uA tail, L = 0.13 um pair | 0.20 to 0.22 ns | no faster, pair starved as above |
| diode and cross-coupled PMOS loads, with or without hysteresis | 0.50 ns | in our sizing the load nodes carried four gates each and moved more slowly than the mirror node |
| rppd between the mirror nodes (gain near 2) into a PMOS common-source stage and two inverters | 0.19 ns | gains 10 ps, and its trip point moves with the sizes of the output stage instead of the finger ratio |

A faster loop needs a first stage whose output does not start from a rail, for example a low-gain differential preamp in front of the mirror stage, and it will cost the power that is left (the detector draws 0.51 mA while enabled at tt, about 0.11 mW averaged over a period if it is enabled for 1.8 ns).

## Coarse offset set at ff_hot
The built-in offset comes from the 17:14 finger ratio of the pair and makes the detector trip before zero, which anticipates the loop delay. It was set so that the worst of 30 mismatch samples at ff_hot still ends the coarse phase 60 mV past zero at X. A ratio of 15:12 left 58 mV there, and 2:1 put the nominal trip point at -97 mV, so the offset is set in steps of a few mV by one finger on either side. Figures of the coarse_loop bench, schematic, 30 mismatch samples at each corner:

| corner | static trip, mean (sigma) | coarse end, worst and mean | loop delay | coarse start | output common-mode step | detector current while enabled |
|---|---|---|---|---|---|---|
| tt | -38.2 mV (4.6) | 71.5, 82.6 mV | 0.20 ns | 0.15 ns | 16 mV (22 worst) | 0.51 mA |
| ss_cold | -42.7 mV (3.3) | 92.7, 100.8 mV | 0.24 ns | 0.27 ns | 12 mV | 0.37 mA |
| ff_hot | -35.3 mV (6.5) | 63.9, 80.2 mV | 0.19 ns | 0.10 ns | 11 mV | 0.61 mA |

The coarse start is taken from START to half of the coarse current. It is not yet the few tens of picoseconds the core needs. The series switches close two to three gates after START, and the cascode nodes of the ramp, which charge to the rail while the switch is open, give a current surge of about 40 % that decays over 0.3 ns. The step in the output common mode comes from the NMOS side, which starts one inverter before the PMOS side.

## Short stage run fails with the smaller coarse overshoot
With the new coarse loop the stage_short bench at tt (schematic) counts 11 faulty conversions of 11, with residue offsets of -129 to -153 mV. The coarse phase now ends about 90 mV past zero at X instead of about 0.2 V. The present fine detector recovers from the preset so slowly that TRIPF only comes down to about 0.5 V before the fine ramp turns X around. The fine latch arms on that half level, and TRIPF rises again only when X is 35 to 50 mV below zero, because its built-in offset was tuned on the old overshoot. This needs the faster fine detector of the plan (time constant at most 0.17 ns). Until it is in, the coarse offset can be moved back with the finger ratio of the coarse pair (16:20 of 2 um fingers gave a static trip of +0.7 mV and a coarse end of 0.12 V at tt on the coarse_loop bench).

## Two-stage coarse detectors no faster than the mirror stage
We tried three ways to keep the detector's high-impedance node from slewing, all on the coarse_loop bench at tt (schematic, no mismatch). None of them was kept:

| first stage | second stage | loop at tt | why it was slow |
|---|---|---|---|
| rppd-loaded NMOS pair, gain 2 to 3, 250 to 400 uA | NMOS pair with PMOS mirror, L = 0.13 or 0.2 um | 0.25 to 0.28 ns | the preamp lagged X by 35 to 60 ps (about 30 fF on each output, most of it the Miller capacitance of the second pair), and the short second pair had little gm at a 0.9 V input common mode |
| the same preamp, 500 uA, outputs near 0.65 V | PMOS pair without tail into an NMOS mirror | 0.33 ns | the NMOS mirror diode starts near 0 V and has to rise to its threshold before the output moves |
| pair into two PMOS diodes | one mirrored side against a fixed NMOS sink | 0.52 ns | the pair sat in triode under the diodes and the output rested half way |

The numbers show why. With the pair's 3 mS and 0.6 V/ns at X, the mirror node gets about 2 fC in the first 50 ps, so it can only move 0.4 V in that time if it carries under 6 fF. A preamp only helps if it adds little lag of its own, and at these currents every preamp we drew had a time constant of 30 to 60 ps.

## Coarse detector with a smaller mirror
What did help was taking capacitance off the mirror output node. The mirror is now 6 um instead of 10 um and the tail carries 550 uA instead of 480 uA. A 4 um mirror was faster still (0.17 ns at tt), but at ss_cold with 0.8 V of X common mode it pulled node B down to 0.38 V, the pair went into triode and the static trip moved to -122 mV, which left a coarse end near 0 mV. The 6 um mirror kept the coarse end at 80 mV in the same case (nominal run with a 14:16 pair).

The smaller mirror also makes the detector trip early by itself, because node A reaches the skewed inverter's threshold before the mirror balances. With equal pairs the trip is about -50 mV at tt, so the finger ratio is now on the XN side (14:15) and pulls the trip back toward zero. One finger moves the coarse end by about 10 mV (with the 4 um mirror, 14:17 and 14:16 gave a worst coarse end of 79.4 and 69.6 mV at ff_hot over 30 samples). The 6 um mirror at 14:15 puts the worst sample at ff_hot at the top of the 60 to 80 mV the fine detector needs, so one finger less on the XN side (14:14) is the next step if the fine latch arms with less. Figures of the coarse_loop bench, schematic, 30 mismatch samples at each corner:

| corner | static trip, mean (sigma) | coarse end, worst and mean | loop delay | coarse start | output common-mode step | detector current while enabled |
|---|---|---|---|---|---|---|
| tt | -21.3 mV (5.1) | 80.5, 93.6 mV | 0.19 ns | 0.15 ns | 17 mV (23 worst) | 0.56 mA |
| ss_cold | -30.0 mV (4.0) | 94.8, 106.2 mV | 0.23 ns | 0.27 ns | 13 mV | 0.38 mA |
| ff_hot | -15.2 mV (6.9) | 79.6, 95.2 mV | 0.19 ns | 0.10 ns | 11 mV | 0.68 mA |

The loop still misses its budget (0.12 ns at tt, 0.2 ns at ss_cold), and the coarse end at ss_cold is about 25 mV larger than the fine latch needs there. The detector averages about 0.12 mW at tt if it is enabled for 1.8 ns of each period. The coarse start and the common-mode step are unchanged from the first round, because the phase latch and the coarse ramp were not changed.

## Lag of the load network depended on the output level
The stage_short bench at tt (schematic, 11 conversions) first gave a gain of 1.907 and 2.24 mV of nonlinearity. During the fine phase the next stage's capacitors lagged OUT by about 50 mV through a network of about 0.26 ns, and the lag moved by 17 mV across the residue range. The C_A bottom plate, whose level the detector sees through X, lagged OUT through a much faster TG. We gave both branches one time constant: the C_A output switch is now the next stage's input switch at half the width, because C_A in series with C_S is half of the next stage's 400 fF, and the next stage's switches were made large enough for a second stage that tracks a ramp. With equal time constants the two branches also relax alike after the coarse ramp. The same run then gave a gain of 1.992 and 0.16 mV.

## Preset took 0.87 ns of PHI2
The coarse phase started 0.87 ns after PHI2 rose, most of it the 0.38 ns preset pulse of a dlygate4sd3 and the start logic behind it. The preset switches bring OUT to the rails in about 0.1 ns, so the pulse now comes from a dlygate4sd1. The coarse phase starts 0.5 to 0.6 ns after PHI2 at tt.

## Bias lines carried the coarse ramp's kicks into the fine ramp
VBN swung by 30 mV inside each PHI2, because the coarse sink and the coarse detector's tail switch every conversion, and the fine ramp and the fine detector took their current from the same line. How far the line had recovered at the fine crossing depended on the residue, through the length of the coarse phase. Every NMOS line is now a diode of its own fed from a copy of IBIAS (VBN for the switched coarse ramp and coarse detector, VBNF for the fine ramp, VBND for the fine detector), and the fine ramp's PMOS line VBPF has its own branch. Only mirror gates hang on the master line.

## Gated fine detector moved its trip with the time of the crossing
A detector tail switched on at the start of PHI2 kicked its bias line, which then recovered over about 10 ns. On a block bench the trip at X moved by 1.2 mV between coarse ends of 60 and 250 mV, because a larger coarse end crosses later. The fine detector is now always on, with a cascoded tail on a line of its own, and the trip moves by 0.25 mV over the same range. The cost is power: the stage_short bench reads 1.54 to 1.58 mW at tt, against 1.03 mW with the gated detector.

## Fine detector could not arm after a smaller coarse overshoot
With the faster coarse loop the coarse end fell from about 0.2 V to about 90 mV at X, and the first fine detector, a preamp into a mirror stage and one skewed inverter, never pulled TRIPF fully low in that window, so the latch armed on a half level and tripped 35 to 50 mV past zero. The detector is now two resistor-loaded stages, a mirror stage and two inverters, with rail-to-rail output, and the fine ramp runs at 42 uA instead of 65 uA, so the fine phase lasts 1.7 to 2.5 ns at tt.

## Transmission gates stopped tracking at ss_cold
At ss_cold the residue common mode is 0.54 V, where neither device of a TG has much gate drive. The next stage's capacitors lagged OUT by 66 to 312 mV and the held residue had little to do with OUT (gain 1.12 on the stage_short bench). The C_A output switches and the next stage's input switches are now bootstrapped NMOS, the same circuit as the stage's own input switches with the phases swapped and the boost capacitor's bottom on OUT.

## X snapped back after the coarse phase
At ss_cold X overshot to about 90 mV when the coarse current stopped and then fell by about 70 mV within 0.3 ns, so it spent only about 0.25 ns above the fine detector's trip point and the fine latch did not arm in 10 of 11 conversions. Two drops rode on X while the coarse current flowed: the C_S current through the reference switches, and the lag of a next-stage top-plate switch scaled down from the stage's own. The reference switches are now three times as wide (about 100 ohm at tt) and the next stage's top-plate switch is a 12 um and 60 um TG. At ss_cold the same bench then found every crossing.

## Residue offset moves with the corner
The fine detector's built-in offset is a fixed voltage, while the overshoot it cancels is the fine slope times the delay from the detector's trip to E2, about 0.8 ns at tt. On the stage_short bench the residue offset is about -10 mV at tt, -40 mV at ss_cold and +45 mV at ff_hot (schematic), so the ends of the range at +-402 mV leave +-425 mV at ss_cold. E2 now comes straight from the fine latch's NOR, two gates earlier, and a faster detector is being worked on.

## Input TGs did not track at ss_cold
The first sampler passed the input through TGs of 12 um NMOS and 24 um PMOS. At ss_cold neither device has much gate drive at mid-supply, and the TG reached about 4.8 kohm at 0.55 V, so on the tone bench the sampled charge followed the source with a gain of only 0.81. At tt the TG resistance ran from 150 ohm at the ends of the swing to 370 ohm at mid-scale. That peak is even in the input, so the differential sampler does not cancel it, and the tone bench at tt left 0.35 mV rms (0.52 mV worst) of tracking error after the fixed delay was removed, over twice the 0.15 mV budget.

The input switches are now plain NMOS with a bootstrapped gate, one boost circuit a side shared by the C_S and C_A switches. The 250 fF boost capacitor holds the gate about 0.8 VDD above the input, so a 10 um switch is 110 ohm at tt and 176 ohm at ss_cold, and it moves by under 10 % over the swing, almost linearly. The top-plate switch carried most of the time constant, 540 ohm against 0.85 pF at ss_cold, which left the window short of 9.2 time constants. At VCMX = 0.7 V its NMOS has only 0.38 V of gate drive there, so we widened the PMOS to 40 um and cut the NMOS to 8 um. The switch is now 330 ohm at ss_cold and 200 ohm at tt. When off it loads each top plate with 28 fF at tt, 7 fF more than the first cut, and that counts against the C_X budget. A 48 um PMOS with a 16 um NMOS would have gained only another 55 ohm at ss_cold for 9 fF more.

## Code edge kicked the sampled voltages
The first tone bench changed DH and DL 0.1 ns after the sampling instant, while the bottom plates were still floating before PHI2. The edge couples through the decode gates into the C_S bottom plates. The charge on X does not change, but the voltages the post script reads do, by about 180 uV a code step at ff_hot. Because the kick depends on the previous code as well as the new one, the memory fit read it as 0.16 mV of memory. The bench now changes the code and residue 6 ns into the period, after PHI2 has risen at every corner, as the stage's own code may arrive up to 0.4 ns into PHI2. The memory figure fell to a few microvolts.

## Memory fit picked up the tracking error
The first memory figure fitted the voltage across each capacitor to the tone and to that capacitor's own previous bottom-plate level. With one coherent tone the previous level is a function of the present phase, so only the code's steps tell it apart, and the higher harmonics of the tracking error leaked into it (0.095 mV at ss_cold, where the window is 14 time constants and the true memory is far smaller). The fit now uses the difference of the voltages across C_S and C_A, whose tracking errors are equal because their switches are, against the difference of their previous levels.

## Input switches lowered X for D = 0
With the bootstrapped switches the stage_short bench at tt still had no faulty conversion, and the conversions with D = +1 or -1 moved by under 0.06 ns, but the fine phase of every D = 0 conversion grew by 0.11 to 0.23 ns (the latest E2 went from 3.57 to 3.82 ns after PHI2 rose). The switches put their channel charge onto the bottom plates as PHI1 falls, while X floats, so X stood 90 mV below VCMX when PHI2 began. The first cut's TGs, with twice as much PMOS as NMOS, had lifted it by 100 mV instead. The reference and output switches drive the bottom plates for D = +1 and -1 and wipe this out, but for D = 0 the C_S plates are only shorted together and keep the charge. X then crossed zero about 25 mV lower in common mode, where the NMOS detector pairs are slower. Adding 12 fF of wiring to the C_S bottom plates did not change it, which ruled out the smaller junction load of the new switches. Balance capacitors of 15 fF from phi1_b to every bottom plate now put most of that charge back on the same edge, and X stands about 20 mV below VCMX before PHI2 at tt. On stage_short at tt the gain is now 1.910 and the nonlinearity 2.20 mV (1.907 and 2.24 mV with the first-cut sampler), and the D = 0 fine phases are still 0.11 to 0.16 ns longer than the first cut's, whose TGs lifted X. Putting 30 fF on the C_S plates alone brought the latest E2 back to 3.51 ns but the gain down to 1.894, and it made the two branches unlike, so we kept the same capacitor on all four plates. A defined common mode for the shorted C_S plates would remove this dependence altogether.

## Sampler on the tone bench
The sampler_tone bench drives the sampler, C_S and C_A from a 50 ohm source with a full-scale tone of 39.06 MHz (25 cycles in 64 conversions) and emulates the stage's code and residue in PHI2. The figures below come from the schematic.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| tracking error, input-dependent, rms (mV) | 0.0046 | 0.025 | 0.0063 | 0.15 |
| tracking error, worst (mV) | 0.012 | 0.060 | 0.014 | printed |
| memory (mV) | 0.015 | 0.011 | 0.011 | 0.1 |
| delay of the input network (ps) | 218 | 358 | 139 | |
| tracking window (ns) | 4.60 | 4.41 | 4.70 | |
| window over the delay | 21.1 | 12.3 | 33.7 | 9.2 at ss_cold |

The delay that the fit removes is close to the Elmore time constant of the input network, so the window holds 12 time constants at ss_cold. Most of the 358 ps is the top-plate switch against 0.85 pF. At the sampling instant X sits between 12 mV below and 2 mV above VCMX at ss_cold, and the spread follows the input's slope, so the top-plate charge injection changes only with the slope, which the fit takes as delay. Over the three corners the bottom plates stay between 0.24 and 0.95 V and X between 0.49 and 0.97 V, and X stands about 17 mV below VCMX just before PHI2. With a window of over 12 time constants the settling memory is far below a microvolt, so memory figures of 0.01 to 0.02 mV show the resolution of the fit rather than the circuit.

The bootstrapped gate rises to the input plus about 0.8 VDD, near 1.9 V at ff_hot with the input at its top. The two PMOS on the boost capacitor therefore sit in their own n-well, and a cascode NMOS keeps the discharge device within VDD. At the start of PHI1 each side also charges the bottom of its boost capacitor from the source, which adds 0.25 pF to the 0.8 pF the source already drives.

The noise bench takes its operating point with PHI1 held high, where the boost capacitor is never charged, so the switches sit at about 0.55 V of gate drive at tt. The sampled kT/C does not depend on their resistance, and at tt and 85 C that bench now reads 120.5 uV for sampling, 107.3 uV for the transfer switches and 330.2 uV in all (137, 99 and 334 uV with the first-cut sampler).

## Fine detector bench
The fine detector has its own bench, benches/zcd_fine.sp. The top plates are driven as in the transfer phase through 50 ohm into 0.8 pF a side, around an X common mode of 0.7 V. X sits at -0.4 V for 3 ns, rises at 0.6 V/ns to a coarse end of 60, 90, 140 or 250 mV and then falls at 45 mV/ns. TRIPF carries 20 fF for the latch input. A falling DC sweep gives the static trip point (TRIPF at VDD/2). The delay runs from X falling through that point to TRIPF at VDD/2, and the dynamic trip is X at that instant. Memory is the spread of the dynamic trip over the four coarse ends, and the arming time runs from X passing 40 mV on the way up to TRIPF falling, with a coarse end of 60 mV. Every measure is checked, and the run stops with an error if one of them found nothing.

## Fine detector trip moved with the corner
On that bench the previous cell took 0.56 ns at tt and 0.81 ns at ss_cold, and its static trip was +24.7 mV at tt, +16.5 mV at ss_cold and +44 mV at ff_hot (schematic). The trip on the fine slope therefore fell from -0.6 mV at tt to -19.9 mV at ss_cold, and at ff_hot TRIPF never read not crossed with a 60 mV coarse end, so the fine latch would not arm. Two things caused it. The mirror output rested near 0.58 V while the first inverter switched near 0.75 V, so the static trip held an inverter threshold term that followed the supply and the process. And the mirror node had to climb those 0.17 V with a gain of about 3, which was most of the delay and grew at ss_cold.

The output inverter now sits behind a replica slicer. A PMOS of the same size as the mirror diode, driven by M, works against a cascoded sink that carries the current of one mirror branch, so the slicer switches where M equals G at every corner. The second stage and the mirror stage use 4 um devices at L = 0.13 um to keep M and the first-stage outputs light, and the first-stage loads went up to 8.5 um for noise. The built-in offset now only has to cover about 0.45 ns of fine ramp, so the static trip is about +11 mV. Figures of the zcd_fine bench, schematic:

| corner | static trip | delay | trip on the fine slope | memory, 60 to 250 mV | arming | detector current |
|---|---|---|---|---|---|---|
| tt | +10.9 mV | 0.456 ns | -9.6 mV | 0.09 mV | 0.30 ns | 0.65 mA |
| ss_cold | +9.5 mV | 0.535 ns | -14.6 mV | 0.09 mV | 0.39 ns | 0.48 mA |
| ff_hot | +12.5 mV | 0.415 ns | -6.2 mV | 0.11 mV | 0.25 ns | 0.82 mA |

The trip the stage sees spreads over 8.4 mV across the corners instead of about 40 mV. At ss_cold the figures stay within 0.2 mV for an X common mode of 0.67 and 0.73 V. The input capacitance is about 128 fF a side at the trip point (the previous cell had 133 fF). The noise bench, with the detector biased at its new trip point (vosf = 10.9 mV), gives 179 uVrms at X at tt and 85 C, 193 at ss_cold and 167 at ff_hot (the previous cell had 174 at tt). The current rises at ff_hot because the uncascoded tail units of the second and mirror stages see more drain voltage at 1.32 V than their reference diode.

On the stage_short bench at tt (schematic) every conversion now finds its crossing, where the previous cell left all eleven faulty. The held residue carries an offset of -31 to -34 mV, though, so the conversion at -402 mV ends 12 mV beyond the range and is still counted faulty. The stage sees a steeper slope near the crossing than the 45 mV/ns of the block bench, and the next stage's switches add their own lag, so the built-in offset will have to follow the fine ramp once it is settled. Lengthening XR4 by 1 um moves the static trip by about 5 mV, but a larger offset also lengthens the arming at ss_cold (0.47 ns with a static trip of +18 mV there).

The delay is still far from the 0.25 ns we wanted. Every stage behind the first one has a gain-bandwidth of only a few GHz at these currents, and a ramp of 45 mV/ns needs a gain of a few hundred before the output swings, so the chain lags by about the sum of its stage time constants. Most of what is left is the slicer node N, which rests near a rail and slews to the inverter threshold with the 60 uA of its sink. A faster chain needs more current in the later stages, and a wider band raises the noise that the noise bench integrates to 2 GHz at the second stage, so the first stage would need more current as well. Attempts on the same bench at tt that were not kept:

| change | delay at tt | why not kept |
|---|---|---|
| second stage and mirror inputs at 8 um, 7 um first-stage loads | 0.469 ns | 180 uVrms, but arming took 0.42 ns at ss_cold |
| slicer at twice the mirror branch current | 0.438 ns | 0.04 mA more and 0.47 mV of memory |
| two more R-loaded stages before the mirror | 0.463 ns | each stage gained only 1.7 at 60 uA |
| cascodes on the first-stage pair | 0.472 ns | no faster, less headroom at ss_cold |
| 10 kohm between M and G | 0.486 ns | M faster, N slower because of the lower gain |
| three tapered inverters after N | 0.498 ns | each inverter near its threshold is a slow linear stage |
| rppd feedback across the first output inverter | 0.427 ns | its output saturates, and the extra inverters cost power and arming |
| regenerative NMOS from TRIPF onto N | 0.474 ns | 5.8 mV of hysteresis and no faster approach |
| NMOS diode stack clamping N | 0.446 ns | 11 ps gained for slower arming, and its leakage moves the trip |
| output NMOS of 1 um instead of 2 um | 0.434 ns | arming at ss_cold 0.41 ns |

## No coarse crossing at ff_hot in the short stage run
On the stage_short bench at ff_hot (schematic) all eleven conversions miss their crossing, with the new and with the previous fine detector alike. X is already about +0.35 V when PHI2 rises, and it stays positive through the preset, so the coarse detector never sees zero and the coarse phase runs until PHI2 falls with the outputs at the rails. The fine phase never starts. This has not been traced further.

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

## Fine source lost current near the top of the range at ss_cold
At ss_cold the stage_short bench gave a gain of 1.989. The fine ramp's steering switches sat between the cascodes and OUT, and with OUTN near 0.8 V at 1.08 V the PMOS side ran out of headroom, so the fine slope fell by about 4 % at the low end of each sub-range. The switches now sit under the cascodes, where they steer the current into a dump branch while the phase is off, and small switches hold the idle cascode's source at its running level so the ramp starts at full slope. The same bench then read 2.002 at ss_cold.

## Fine ramp behind a level-shifting capacitor, built and not adopted
A fine ramp that drives OUT through 0.3 pF level-shifting capacitors, with the driven node reset to a rail while the phase is off (the reference dissertation's scheme, sections 4.6.2 and 5.5), was built on its own block bench. Its slope no longer depended on the OUT level (under 0.001 % against 3.5 to 4.5 % for the direct ramp, at all three corners). It was not taken into the stage for two reasons. The reset, gated only by EF, closed after the fine phase and pulled OUT back by the whole return, which the range detector then read, and it needs E2 as a further input to be gated properly. The 0.3 pF also loads the coarse ramp and the preset, and the ss_cold timeline, with E2 up to 4.5 ns after PHI2 rises, had no room for the slower coarse phase. Moving the steering switches under the cascodes (above) recovered most of the headroom instead. The cell and its bench are not kept in the repository.

## Capacitively coupled range detector, built and not adopted
A range detector whose thresholds are set by capacitor ratios was built and measured on the range bench (it is in the history at commit 07d2d4d): all twelve thresholds stayed within 6 mV of nominal over VDD/2 +- 30 mV of residue common mode at every corner. It resets its coupling capacitors by pulling OUT and the comparator gates to VDD during PHI1, so every preset then has to pull OUTP from VDD down to VSS. In the stage that cost about 0.09 mW at tt and put the stage_short bench at 1.88 mW, over the 1.8 mW limit, and its comparators showed up to 65 mV of offset in mismatch samples, because the coupling passes only about half of the residue to the gates. The stage keeps four plain StrongARMs on OUT, whose thresholds still move with the residue common mode.

## Solver settings moved the held residues
The stage benches ran with trtol = 20 and a 100 ps maximum step. `make settings-check` reruns the stage_short bench at tt with trtol = 1 and a 10 ps maximum step: the held residues moved by 0.36 to 0.91 mV (0.6 mV in common, plus or minus 0.3 mV from one conversion to the next), far more than the 0.05 mV that the figures allow.

## Power of the always-on fine detector
With the fine detector always on, its own bias lines and the faster bias start-up, the stage_short bench read 1.88 mW at tt with the capacitively coupled range detector and 1.79 mW without it, against the 1.8 mW limit. The range detector went back to plain StrongARMs and the NMOS cascode line back to a 20 uA diode, which gave 1.74 mW on the same bench. The fine detector draws about 0.65 mA at tt, 0.8 mW of the total.

## Residue offset of D = 0 at ss_cold
On the stage_short bench at ss_cold the conversions with D = 0 hold a residue offset of about -22 mV, against about 0 mV for D = -1 and +1. Their fine phase is 1.3 ns long against 2.1 ns. For D = 0 the C_S bottom plates are shorted to each other but tied to no level, so their common mode, and with it the common mode of X at the crossing, keeps whatever charge the input switches left on them. A fixed level for the shorted plates (a ladder tap) would remove it, and needs a further port on the sampler. The offset of each code goes into the stage model.

## Kit n-tap beside a row well
The kit's ntap1 draws its own buried-layer marker, and the DRC deck also derives one from every NWell shrunk by 1 um. Next to a row's well the two left slivers 0.15 um wide (NBL.a). The well taps are now plain n+ active with contacts inside the row's well, which LVS treats as a wire like the kit cell.

## Narrow transistors under the Metal1 area rule
The coarse detector's XM9 (w = 0.3 um) left its drain and source landings below the Metal1 minimum area (M1.d). Fingers under 0.5 um now get a taller Metal1 strip under the landing.

## Standard-cell pins under other pins' risers
In nor2_1 and nor2_2 the B pin, and in and3_2 the A pin, lie right under the riser of another pin of the same cell. Such a pin now moves aside on a short Metal2 jog before it rises, and a pin that cannot be reached stops the script.

## Wiring load of the first floorplan
The first extraction (capacitance only) put 155 fF of wiring on XP and 208 fF on XN, 58 fF of it between the two, because every port of the core ran up its full height on Metal3 lines 0.3 um apart, and the capacitor array sat far from the spine. At the top level the ports now end at their last channel, the tracks and spine lines are at a 1 um pitch (1.5 um later), every row ends at the spine, the array is mirrored so that X leaves on the spine's side, and each loop (ramp, latch, detector) sits in one row. X then carried about 95 fF of wiring, 33 fF of it between XP and XN. In a zero-crossing transfer X returns to the same level at the crossing, so this load lowers the feedback factor and adds noise but does not set the gain.

## Coarse loop slower on the extracted core
With the drawn wiring the coarse loop took 0.32 ns at tt on the core_loop bench, against 0.20 ns on the core's schematic. X to the detector's mirror node at mid-swing took 148 ps instead of 93, that node to TRIPC 104 ps instead of 64, and TRIPC to EC 63 ps instead of 39. The wiring put about 26 fF on the mirror node, 23 fF on the mirror gate, 37 fF on TRIPC and 30 fF on EC. X then ended the coarse phase 160 mV past zero at tt and 226 mV at ss_cold, which the fine ramp (about 33 mV/ns at X) cannot bring back before PHI2 falls, so the stage found no crossing in time on the extraction at any corner. The stage benches in signoff/boorza.toml therefore still simulate the core's schematic, and the extracted stage runs are a recorded make target (make short-extracted).

## Redrawn coarse detector and phase latch
The coarse detector went from four rows to two, with the pair (XM1 as 7 + 7 fingers about XM2's 15), the mirror (XM4 as 2 + 2 about XM3's 4), the output inverter and the tail switch in one row, so the mirror node, the mirror gate and the tail stay in one channel. TRIPC leaves from XM8's drain with no track of its own. The phase latch went from three rows to two, with the enable gate, the two gates on TRIP and the switch driver together, so TRIP, EN and ENB each have one short track. Adding capacitors to the extracted netlist showed what the loop is sensitive to: about 5.7 ps per fF between the mirror node and TRIPC (the inverter's gain multiplies it), 1.9 ps per fF from the mirror node to ground, 1.2 ps per fF on TRIPC and almost nothing on the mirror gate or the tail. On the core_loop bench the loop went from 0.322 to 0.263 ns at tt and from 0.436 to 0.356 ns at ss_cold. The detector's own part (X to the mirror node) is 148 ps against 93 ps on the schematic, and most of the mirror node's remaining load is inside the devices and in the 40 um it spans across the mirror and the pair.

## Resistor bodies in the extraction
The fine detector's rppd bodies come out of the extraction as floating nets with 1.3 to 2.2 fF each to VSS, so that body capacitance does not land on the first and second stages' outputs in the simulated netlist. LVS is not affected.

## Fine detector redrawn for its wiring load
The first drawing of the fine detector had five rows and put 25 to 40 fF of wiring on every internal node, so on its bench with the extraction TRIPF never fell again after the coarse overshoot. Adding 5 fF to one node of the schematic showed where it hurts (tt): 8.6 ps per fF on the slicer node N, 4.1 on the mirror node M, 1.5 on ON, about 1 on OP2, ON2 and TRIPF, 0.6 on OP and almost nothing on G or the tails. Coupling costs more: 23 ps per fF between M and N and 16 between N and TRIPF, because XM19 and the output inverter multiply it, then 10 between ON2 and M and 7 between M and G.

All signal devices now sit in one row, in signal order from the output inverter on the left to the input pair on the right, and the tails stay in the two rows below. The signal nets are joined on four levels of short local Metal2 tracks just above the devices, with N, ON2, M and ON on the lowest two. Only the supplies, X, the bias lines and the tails go on to the row's channel and the spine. The loads stand beside the second stage with their signal ends level with the device tops, and TRIPF leaves straight up from XM22's drain. The pair is drawn as four 12-finger units (ABBA about a centre tap), the mirror as P Q R R Q P for XM15, XM16 and XM19, and XM13 inside XM14.

| node | wiring before | wiring now |
|---|---|---|
| N | 24.5 fF | 7.1 fF |
| M | 28.9 fF | 9.9 fF |
| G | 27.4 fF | 12.8 fF |
| OP, ON | 37.4, 34.8 fF | 16.0, 15.0 fF |
| OP2, ON2 | 30.1, 29.6 fF | 9.8, 7.7 fF |
| TRIPF | 11.9 fF | 4.9 fF |

| zcd_fine bench | schematic | extracted |
|---|---|---|
| delay, tt / ss_cold / ff_hot | 0.458 / 0.541 / 0.413 ns | 0.557 / 0.663 / 0.514 ns |
| dynamic trip, tt / ss_cold / ff_hot | 6.9 / -1.2 / 13.5 mV | 3.7 / -5.2 / 10.0 mV |
| arming, tt / ss_cold / ff_hot | 0.397 / 0.483 / 0.362 ns | 0.575 / 0.737 / 0.547 ns |

Most of what is left sits inside the devices and on their risers. A closer track pitch (0.8 um) or a wider gap to the row's supply tracks changed the delay by 2 ps or less. The figures above are from tails drawn as 4 um fingers, which drew 734 uA at tt against 643 uA in the schematic. With the tails redrawn as 2 um fingers (next notes but one) the detector draws 645 uA, and at tt its delay is 0.610 ns, its dynamic trip 0.06 mV and its arming 0.630 ns on the extraction.

## SEEN latch raced the preset pulse on the extraction
At ss_cold the SEEN latch (XN3, XN4 in the core) had not finished setting when the short preset pulse ended, because its nets ran up a tall channel of the core's standard-cell row. It then hung near mid-supply for about 0.6 ns and held STARTC low, so the coarse phase started 1.8 ns after PHI2 instead of 0.9 ns. Both gates are now nand2_2, and the latch's nets take the lowest tracks of that channel. The coarse phase then starts 1.15 ns after PHI2 at ss_cold on the extraction.

## Current sources drawn with wider fingers than the bias unit
The first drawing used 4 um fingers for the 2 um units of the ramp and detector tails, which LVS accepts because the total widths agree. The wider fingers carried more current than the 2 um bias unit that they copy, and the drawn fine detector took 734 uA at tt instead of 643 uA. Every mirrored source is now drawn as fingers of the bias unit's own 2 um width.

## Fine slope on the extraction
On the extraction the fine ramp moved X by 35 mV/ns at tt, against 48 mV/ns on the schematic. OUT moved 14 % slower, because of its wiring, and X followed OUT 13 % less, because of the wiring on X and between XP and XN. With a coarse end near 100 mV and a fine phase that starts 0.45 ns after the coarse one ends (0.22 ns on the schematic), E2 fell at 4.5 to 4.8 ns after PHI2 at tt, at or after the end of PHI2, and later still at ss_cold.

## Fine current raised by a third, tried on the extraction and not adopted
With 56 uA instead of 42 uA in the fine ramp (12 and 11 units), stage_short on the extraction found its crossings at tt but one (INL 0.18 mV, gain 1.9982) and at ff_hot but one, and still none at ss_cold, where the fine phase starts about 2.5 ns after PHI2. The stage then drew 1.88 mW at tt against the 1.8 mW limit, most of the excess being the switched wiring of the drawn core. The change was not carried into the schematic, whose rows it would move, and the core stays at 42 uA. Making the extracted stage convert at ss_cold needs the coarse phase to start and end earlier, and the drawn core needs less switched capacitance to meet the power limit.

## Conversions near the lower threshold at ss_cold
The residue nonlinearity at ss_cold (1.21 mV on the stage bench) comes from one conversion, the first D = 0 conversion of the ramp, which sits 1.2 mV (input-referred) off the line of the other D = 0 conversions. Two short probe runs of the stage's schematic at ss_cold, with inputs stepped around the lower threshold (about -97 mV there), were made outside CI with the stage_short deck and other input levels. D = 0 conversions 5 mV or more inside the threshold agree within 0.1 mV whatever came before them. A D = 0 conversion 1.5 to 2 mV inside the threshold is 0.4 to 0.9 mV off, and a D = 0 conversion at -90 mV is 1.9 mV off when the one before it was a D = -1 conversion 1 mV beyond the threshold (at -80 mV after a D = -1 conversion at -120 mV it is 0.3 mV off). The error therefore follows slow decisions of the lower comparator, in this conversion and the one before, rather than the code step itself. At ss_cold the D = 0 conversions also have the shortest fine phase (about 1.2 ns against 1.9 ns for D = -1, with the fine detector's delay near 0.54 ns), so the detector's lag is still changing when it trips, and a coarse phase that starts or ends a little differently moves the held residue. A slower decision reaches the C_S plates later in the preset, which is the likely path. The row stays listed; a faster fine detector or a longer D = 0 fine phase at ss_cold would address it.

## Timeline of the extracted stage at ss_cold
A stage_short run on the extraction at ss_cold (corners/extracted.toml, 11 conversions) was read conversion by conversion against the same bench on the schematic. On the schematic the coarse phase starts about 0.95 ns after PHI2 rises, TRIPC rises 1.36 to 1.91 ns after it, the coarse phase ends 71 to 89 mV past zero at X, the fine ramp moves X at 35 mV/ns and E2 falls 2.4 to 3.6 ns after PHI2 rises. On the extraction the coarse phase starts about 1.2 ns after PHI2, TRIPC rises 1.75 to 2.31 ns after it, the coarse end is 88 to 115 mV, the fine phase starts about 0.6 ns after the coarse one ends and X moves at 26 to 28 mV/ns, so the fine phase would need about 4 ns and ends after PHI2 falls (4.67 ns) in every conversion. To end 0.5 ns before PHI2 falls, the fine phase there may last about 1.5 ns, which needs a fine slope near 70 mV/ns at X with the present coarse end. That is about 2.6 times the drawn core's slope, and the fine ramp's current (dumped, not switched) and the fine detector's speed at that slope both cost power that the stage does not have: the extraction at tt already draws 1.85 mW against 1.8 mW (stage_short on the extraction, 42 uA fine current). The extracted stage at ss_cold therefore needs a different division of the transfer phase (a smaller coarse end, a gated fine detector that pays for a faster fine ramp) rather than a better drawing of this one.

## X and OUT wired on dedicated runs in the drawn core
The fine slope at X on the extraction (35 mV/ns at tt against 48 mV/ns on the schematic) came from the wiring on X and OUT. In a differential node the coupling between the two sides counts about twice, and XP and XN had 25 fF between them, OUTP and OUTN 16 fF. The capacitor array now sits beside the core's spine with its ports facing it, XN below XP. X runs on Metal4 from the array onto the coarse detector's inputs and on from there to the fine detector, 5 um apart, and no longer uses the channels or the spine. OUT has its own Metal4 run from the fine ramp to the coarse ramp and on to the preset switches, 6 to 8 um apart. Inside the array the unit pitch went from 12.5 x 10 um to 15.5 x 12 um, XP's Metal5 bar lies 3.4 um from XN's, and the bottom-plate lines run on Metal3 under the units.

| net | wiring before | wiring after |
|---|---|---|
| XP, XN | 82.2, 84.2 fF | 61.1, 58.6 fF |
| between XP and XN | 25.3 fF | 9.2 fF |
| XP, XN to VSS | 37.8, 36.8 fF | 35.0, 33.8 fF |
| OUTP, OUTN | 53.5, 62.8 fF | 22.8, 30.6 fF |
| between OUTP and OUTN | 15.9 fF | 1.4 fF |
| BAP, BAN | 42.9, 42.9 fF | 30.1, 31.5 fF |

Most of what is left on X lies inside the blocks: about 32 fF a side in the capacitor array's plates and TopMetal1 lines, 14 fF in the fine detector and 10 fF in the coarse one. On stage_short with the extraction at tt the fine ramp then moved X at 39.5 to 40.2 mV/ns, and 7 of 11 conversions ended before PHI2 fell (none before), with 1.837 mW.

## Hand-off from the coarse to the fine phase on the extraction
On the extraction at tt the fine phase started about 0.44 ns after the coarse latch's EC fell, against 0.22 ns on the schematic. The path runs from the coarse latch's DONE (DONEC) into the fine latch's START and through that latch to EF and EFB and the fine ramp's steering switches. DONEC went up the coarse row's channel, down the core's spine, back along the fine row's channel to the fine latch and up again to the ENC gate in the standard-cell row, 65 fF in all. EF and EFB ran side by side up the fine row's channel and inside the fine ramp, with 10 fF between them, which counts about twice because they move in opposite directions.

These nets now have dedicated runs, like X and OUT. DONEC leaves the coarse latch at the low end of its own DONE line and runs on Metal4 under that latch and straight down to the fine latch's START. EF and EFB cross from the fine latch to the fine ramp on Metal2 just above the latch, 3 um apart, and inside the fine ramp a quiet track or spine line (SN, SP, VBN) lies between them. The phase control gates stand on the coarse detector, next to the coarse latch and level with the coarse ramp's top, with the two NORs nearest the latches. DONEC then reaches the ENC gate on a short track, and DONEF goes from the fine latch to the E2 gate on Metal4 through the gaps beside the two latches. The preset drivers stand next to the preset switches on the coarse latch. Their nets and those of the SEEN latch are joined on Metal2 right under the cells, so they have no risers up to the channel. The standard-cell row and its channel are gone, and the core is 29 um lower and 9 um narrower (49,800 um2 against 61,100 um2).

| net | wiring before | wiring now |
|---|---|---|
| DONEC | 64.9 fF | 40.0 fF |
| EF, EFB | 37.7, 30.6 fF (10.3 fF between them) | 31.4, 23.2 fF (3.7 fF) |
| DONEF | 37.7 fF | 21.5 fF |
| PRESETD, PRESETDB | 25.6, 25.4 fF | 9.5, 8.9 fF |
| SEEN, SEENB | 8.8, 7.0 fF | 4.8, 3.9 fF |
| STARTC, ENC, PHI2B | 33.1, 22.2, 57.8 fF | 21.6, 19.3, 51.1 fF |
| PRESETB | 10.1 fF | 15.4 fF |
| XP, XN | 61.1, 58.6 fF | 60.3, 57.7 fF |
| OUTP, OUTN | 22.8, 30.6 fF | 22.4, 29.4 fF |
| TRIPC, EC, ECB | 19.3, 24.9, 13.5 fF | 19.2, 24.7, 13.5 fF |

The fine latch's own nets are unchanged (OFF 25.4 fF, ARM 20.2 fF, SETDONEB 12.9 fF), and 26 fF of DONEC's remaining 40 fF lies inside the two latches (DONE 10.6 fF, START 15.0 fF on the latch's own extraction). Reordering the latch's lower channel to put OFF lower moved OFF, DONE and START by 1 fF or less, one against the other, and was not kept.

On stage_short with the extraction at tt the fine phase now starts 0.39 ns after EC falls (0.43 to 0.44 ns before), and 9 of 11 conversions end in time instead of 7. The two that miss (inputs near 0 and +60 mV) end 4.68 and 4.70 ns after PHI2 rises, against the 4.67 ns that PHI2 lasts, and E2 falls 4.39 to 4.60 ns after PHI2 in the others. The coarse loop on the core_loop bench is about 1 ps slower at every corner (0.261 ns at tt), although TRIPC, EC and the detector's mirror node carry no more wiring. STARTC used to run beside VBN in the channel, and its 2.5 fF there kicked the sink bias up as the coarse phase started. With that capacitor put back into the new extraction the loop takes 0.2600 ns at tt, against 0.2596 ns before.

## Second revision on the schematic
The transfer now follows the plan's second revision, on the schematic with the drawn core's wire loads: X carries 51 and 49 fF to VSS and 9 fF between the sides, OUT 45 and 50 fF, BAP and BAN 30 fF, and the core's own nets what the extraction measured on them (STARTF 40 fF, EF 31 fF, EFB 23 fF, PHI2B 51 fF and the rest). The leaf cells' internal nets, inside the detectors and latches, still carry no wire load, which stays with the extraction. What changed:

- Both phase latches start when the sub-ADC's code reaches the C_S plates (CODEB falls), which it gives only once its latch has resolved, as the preset ends. The coarse detector is enabled once PRESET has been seen.
- The fine source runs against the coarse one from the same start, and the fine latch only stops it. DONEC only ends the coarse detector's enable.
- OUT is preset to PL and PH (0.15 VDD and 0.9 VDD unloaded, from a 27 uA rppd divider with 4 pF on each level) instead of the rails.
- The coarse current is 0.25 mA instead of 0.5 mA, so X moves at about 0.3 V/ns, and the coarse detector's tail is 300 uA instead of 550 uA.
- D = 0 puts half of each C_S on REFP and half on REFN through half-width switches. The mid-rail short and VMID are gone.
- The sub-ADC captures its decisions when PRESET falls and gives DH, DL and DZ one-hot, so each reference switch closes once.
- PHI2 is CLK low plus an RC delay, PHI1 follows PHI2's fall through an RC, and PRESET ends on an RC.
- The range detector is strobed on PHI1, and PHI1 leaves the stage for the next stage's boost circuit.

The plan's second revision no longer uses the level-shifting capacitor that the earlier revision asked for in front of the fine source (the open item fine_level_shift). The fine source now starts with the coarse phase, so its start-up is hidden, and the slope it gives the held residue is set as much by OUT's junction capacitance, which such a capacitor would not change, as by its own output resistance. The item is dropped.

## Fine source kept flowing after its stop
The hold switches XMNH and XMPH connected the idle cascodes' sources back to SN and SP, so about a fifth of I_F went on flowing into OUT after EF fell. They are gone. The idle cascode's source now floats up until that cascode cuts off, which draws a few fC from OUT and then nothing. The surge as that node is pulled back down at the next start falls in the coarse phase, where it does no harm.

## Range detector strobed at E2 kicked the held residue
With the range detector strobed as E2 fell, stage_short at tt (schematic) gave a gain of 1.9775, against 1.993 with the strobe after PHI2. When the four StrongARMs fire, their input pairs turn on and take gate charge from OUT, which moved OUT by about a tenth of the residue. The next stage's top plates had opened at E2, but its bottom plates still followed OUT, and about 11 % of that step reached its held sample through the top plates' parasitics. The range detector is therefore strobed on PHI1, after both the C_A switch and the next stage's switch have opened.

## OUT fell when PHI2 ended
Read after PHI2 fell, OUT stood 0.3 V lower in common mode and its difference a quarter smaller than the held residue, so the range flags near a threshold were wrong. The bootstrapped switches on OUT (the C_A output switch, and the next stage's input switch, which copies it) grounded their boost capacitor's bottom plate on the falling PHI2 while the device that ties that plate to OUT was still on. The capacitors are now emptied in the other phase, on PHI1 for the C_A switch and the next stage's switch and on PHI2 for the input switches. That did not remove the step. Most of it is the channel and overlap charge of the two switches' gates, which swing by about 1.9 V onto OUT's 0.12 pF once the next stage's 0.4 pF has gone. OUT after PHI2 therefore does not hold the residue, and the range flags stay wrong (see the attempts below).

## Coarse sink stronger than the coarse source
A DC sweep of the coarse ramp (EC held high, OUT from 0.2 to 1 V) gave 310 uA from the NMOS sink and 263 uA from the PMOS source at tt. OUT's common mode therefore fell through the coarse ramp, by more for a longer ramp, and X's common mode at the crossing moved by 19 mV over the residue range. The fine detector's trip followed it, which cost about 0.4 % of gain. The sink now has as many units as the source, which matches the two within 6 % over the corners. The fine sink had the same fault (53 against 45 uA at tt) and now has as many units as its source too.

## Coarse end too small at ff_hot
At 0.3 V/ns the coarse detector's built-in offset of about -25 mV left the coarse phase only about 47 mV past zero at ff_hot. The fine phase then lasted under 1 ns, about two of the fine detector's delays, and its trip depended on how far X had gone: one conversion in eleven ended beyond the range and the gain read 2.0195 on stage_short. One finger on the coarse pair moves the static trip by about 8.5 mV (coarse_loop bench at ff_hot), and the pair is now 14:17.

## Ramps started before the code reached the plates
To win the start time, the coarse latch was first started with PHI2, so that its ramp ran into the preset switches and OUT moved the instant the preset ended. On the whole-stage slow ramp at ss_cold (CI run of 41d2081, schematic) the first conversion after each code change sat a few mV from a threshold. Its comparator resolved late, the captured code reached the plates after the ramps had started, and X had moved with the C_S plates floating: one conversion missed its crossing and another ended 0.04 ns before PHI2 fell. The latches now start on PHI2 and CODEB low (a NOR of DH, DL and DZ), so the transfer begins only with the code on the plates. That costs about 0.35 ns at ss_cold, where the transfer now starts about 0.95 ns after PHI2 rises.

## Residue offset against the range check
With the fine ramp at 7 units the fine detector's built-in offset overshot, and the held residue sat about 8 mV high at tt and 18 mV high at ff_hot. At ff_hot the +402 mV input then held 423.8 mV, beyond Vref + 25 mV with the reference at the pins (397.8 mV). The load resistor XR4 is now 0.75 um shorter, which puts the offset near 0 mV at tt and trips about 2.7 mV later at X.

## Power of the revised stage
The revised stage first drew 1.86 mW at tt on stage_short, against the 1.8 mW limit. Separate supplies for each block in a copy of the deck gave, at tt: core 1.12 mW, bias 0.24 mW, clock generator 0.15 mW, sampler 0.09 mW, preset levels 0.08 mW, sub-ADC and range detector 0.03 mW each. Three ways to save power were tried and not kept. Halving the bias lines' feed currents and diodes together kept every mirror's current but slowed the start-up, and the first conversion at 65 ns stood 0.5 to 2 mV off its line. Gating the fine detector's later stages during PHI1 saved 0.14 mW, but their turn-on kicked their bias line, the detector's trip then moved with the time of the crossing, and the gain fell to 1.992. Enabling the coarse detector only from the preset saved about 20 uW and is kept. The stage now saves 0.1 mW by a 300 uA coarse detector tail, a 27 uA preset divider, the fine detector's mirror stage and slicer at 100 and 50 uA instead of 120 and 60, and a 7-unit fine ramp (about 40 uA). The slower fine slope also lowers the part of the held residue that moves with it, which brought the gain within its limit at ss_cold.

## Gain and code offsets by their sources
`make breakdown` (boorza/breakdown.py) splits each conversion's residue error on stage_short into four parts: the fine detector's dynamic trip (X when TRIPF rises, divided by dX/dBA), the overshoot from TRIPF to E2, the lag of the next stage's sample behind the C_A bottom plate, and what is left, the charge the capacitors define when X is back at its trip. Each part is fitted with one slope against the ideal residue and one offset per code, against the reference at the stage's pins. Before the fixes above, at tt the gain of 1.9775 split into -1.55 % from the lag (the range detector's kick), -0.46 % from the trip, -0.16 % from the charge and +0.08 % from the overshoot, and the code offsets, measured against the nominal 0.4 V, stepped by about 2 mV a code. That step is the bench's 10 ohm reference source carrying the ladder's 97 uA, which leaves 398 mV at the stage's pins, so the stage's figures are now taken against the reference at its pins.

On the design of commit 3b2cb2d (schematic, stage_short, `make breakdown`), as gain parts and as offsets of D = -1, 0 and +1 at the output:

| part | tt | ff_hot |
|---|---|---|
| fine detector's dynamic trip | -0.343 %; 19.77, 19.88, 19.90 mV | -0.388 %; 25.88, 26.04, 26.07 mV |
| overshoot from the trip to E2 | +0.030 %; -15.53, -15.49, -15.47 mV | +0.014 %; -17.00, -17.06, -16.97 mV |
| lag of the next stage's sample | +0.073 %; 0.36, 0.33, 0.35 mV | +0.103 %; -0.74, -0.77, -0.77 mV |
| charge on the capacitors | -0.161 %; 0.22, -0.12, -0.37 mV | -0.131 %; 0.00, -0.27, -0.45 mV |
| sum (the residue error) | -0.402 %; 4.82, 4.60, 4.40 mV | -0.403 %; 8.14, 7.94, 7.89 mV |

The trip is the largest part of the gain error. The fine slope at X changes by 2 to 3 % over the residue range (the fine sink's output resistance and the NMOS junctions on OUTP), and the detector's delay turns that into a trip that moves by about 0.4 mV at X. The charge part, about -0.15 %, is the capacitor ratio with what loads its plates. The code offsets now lie within 0.4 mV of each other at both corners, so no linear part is left to fix. The gain is within the 0.3 % limit but not within the plan's 0.1 %, which needs a fine slope that does not move with the output level.

## Attempts on the rows still open
Each line is one recorded attempt, with the bench and corner of its figure (schematic, unless the line says extracted).

| row | attempt | figure |
|---|---|---|
| gain | first cut, TG load network | 1.917 at tt (stage, 159 conversions) |
| gain | matched time constants of the C_A and next-stage branches | 1.992 at tt (stage_short) |
| gain | bootstrapped switches, wider reference switches, always-on three-stage detector, steering under the cascodes | 1.9943 tt, 1.9942 ss_cold, 1.9901 ff_hot (stage, 60 conversions, CI run of ba749ee) |
| residue_nonlinearity | first cut | 3.11 mV at tt (stage) |
| residue_nonlinearity | matched time constants | 0.16 mV at tt (stage_short) |
| residue_nonlinearity | the present transfer | 0.19 mV tt, 1.28 mV ss_cold, 0.20 mV ff_hot (stage, 60 conversions, CI run of ba749ee) |
| noise | first cut, gated preamp detector | 334 uV at tt |
| noise | three-stage always-on detector, 48 um pair at 300 uA | 303 uV at tt |
| noise | bootstrapped sampler, detector with replica slicer | 306 to 321 uV over the corners (CI run of ba749ee) |
| coarse_loop_delay | first cut | about 0.3 ns at tt |
| coarse_loop_delay | AOI enable in the latch, L = 0.3 um pair | 0.20 ns tt, 0.24 ns ss_cold (coarse_loop) |
| coarse_loop_delay | smaller mirror, 550 uA tail; three two-stage detectors tried | 0.19 ns tt, 0.23 ns ss_cold (coarse_loop) |
| core coarse_loop_delay (extracted) | core drawn with each loop in one row, 1 um pitch at the top level | 0.322 ns tt, 0.436 ss_cold, 0.280 ff_hot (core_loop, extracted) |
| core coarse_loop_delay (extracted) | coarse detector redrawn in two rows, TRIPC without a track | 0.276 ns tt, 0.377 ss_cold, 0.238 ff_hot (core_loop, extracted) |
| core coarse_loop_delay (extracted) | phase latch redrawn in two rows, TRIP, EN and ENB on short tracks | 0.263 ns tt, 0.356 ss_cold, 0.226 ff_hot (core_loop, extracted) |
| function on the extracted core | first drawing, each loop in one row | stage_short: 11 of 11 faulty at tt, 11 at ss_cold, 1 at ff_hot (extracted) |
| function on the extracted core | coarse detector, latch and fine detector redrawn for their wiring load | 0 faulty at ff_hot (INL 0.18 mV, gain 1.9948); tt and ss_cold still end after PHI2 falls (stage_short, extracted) |
| function on the extracted core | SEEN latch of nand2_2 on short tracks, tails drawn as 2 um fingers | 0 faulty at ff_hot (INL 0.19 mV, gain 1.9962); tt and ss_cold still end after PHI2 falls (stage_short, extracted) |
| function on the extracted core | X and OUT on dedicated Metal4 runs, capacitor array beside the spine | 4 of 11 faulty at tt, fine slope at X 40 mV/ns, 1.837 mW (stage_short, extracted) |
| function on the extracted core | hand-off nets (DONEC, DONEF, EF, EFB) on dedicated runs, phase control on the coarse detector | 2 of 11 faulty at tt (INL 0.50 mV, gain 1.9940), 0 at ff_hot (INL 0.20 mV, gain 1.9902), 11 at ss_cold (stage_short, extracted) |
| gain | second revision, range detector strobed at E2 | 1.9775 at tt (stage_short) |
| gain | range detector on PHI1, coarse and fine sinks balanced, coarse pair 14:18 | 1.9954 at tt, 1.9956 at ff_hot (stage_short) |
| gain | full second revision with the power cuts, a 7-unit fine ramp and the start on the captured code | 1.9969 tt, 1.9969 ss_cold, 1.9967 ff_hot, met (stage, CI run of 3b2cb2d) |
| power | second revision with the drawn wire loads | 1.856 mW at tt (stage_short) |
| power | bias lines halved; fine detector's later stages gated in PHI1 | 1.742 and 1.701 mW at tt, not kept (start-up and gain, see "Power of the revised stage") |
| power | coarse detector tail 300 uA, preset divider 27 uA, fine detector mirror and slicer at five sixths, 7-unit fine ramp | 1.763 mW at tt (stage_short) |
| flag_errors | range detector strobed as E2 falls | RH clear at +125 mV and FH clear at +306 mV at tt (stage_short): the input pairs' kick and the gate charge leave the signal pair below the reference pair |
| flag_errors | strobed after PHI2 falls | OUT 25 % below the held residue and 0.3 V lower in common mode, every flag near a threshold wrong (stage_short, tt) |
| flag_errors | boost capacitors emptied in the other phase, strobed on PHI1 | OUT still 22 % below the held residue after PHI2 falls (stage_short, tt, ss_cold, ff_hot) |
| e2_margin | second revision with an 8-unit fine ramp | 0.79 ns at ss_cold (stage_short), with the gain at 1.9931 there |
| e2_margin | 7-unit fine ramp | 0.41 ns at ss_cold (stage_short) |
| e2_margin | coarse pair 14:17 | 0.46 ns at ss_cold (stage_short); the first conversion after a code change ends its coarse phase about 100 mV past zero instead of about 67 mV |
| e2_margin | transfer started on the captured code, fine detector offset centred | 0.241 ns at ss_cold, 1.232 ns at tt, 1.730 ns at ff_hot (stage, CI run of 3b2cb2d) |
| function_threshold | design of commit 2d9e730, phase latch as drawn | 7 of 14 faulty at ss_cold (stage_threshold, run with +96 and +98 mV as the upper inputs) |
| function_threshold | start path of three gates, preset from the sampling edge, coarse pair 14:15, E2 gate on ARMF and EFB, latch redrawn | 0 of 14 faulty, 0.59 ns to spare at ss_cold (stage_threshold); the -402 mV conversions of an alternating +-402 mV sequence ended 0.04 ns after PHI2 |
| function_threshold | preset held until the code, coarse ramp 0.3 mA, pair 14:14, fine ramp 8 units, XR4 13.7 um | 0 of 14 faulty, 0.54 ns to spare at ss_cold (stage_threshold, commit 9935880, outside CI); the alternating sequence keeps 0.62 ns |
| power | phase latch simulated from its old drawing | 1.850 mW at tt (stage_short) |
| power | latch redrawn, dump branches on only while E2 is high, detector enabled by one NOR3, SEEN latch gone | 1.769 mW at tt (stage_short, commit 9935880, outside CI) |
| function_mismatch | fine detector's load XR4 shortened to centre the residue offset | 1 of 10 samples beyond the range at tt (stage_mismatch, CI run of 3b2cb2d); the offset's spread over the samples is 10.5 mV sigma |
| function_mismatch | transfer of commit 9935880, XR4 13.7 um, offsets -5.6 to +4.5 mV over the corners | 0 of 10 samples, met (stage_mismatch, CI run of 9935880) |
| e2_margin | transfer of commit 9935880 | 1.801 ns at tt, 0.877 ns at ss_cold, 2.380 ns at ff_hot, met (stage, CI run of 9935880) |
| e2_margin_threshold | former capture latch, bench in 0.1 mV steps | 0.170 ns at ss_cold, latest code 0.92 ns late (stage_threshold, outside CI, on the design of 7b09290) |
| e2_margin_threshold | gated regenerating pair in each capture latch (kept in commit d735849) | 0.219 ns at ss_cold, latest code 0.44 ns late (stage_threshold, outside CI, commit d735849) |
| e2_margin_threshold | precharged capture latch, readouts held and opened through the preset | 0.494 ns at ss_cold, not kept: stage_short at tt 1.812 mW against the 1.8 mW power row; nineteen other latches in "Late code beside the thresholds at ss_cold" |
| e2_margin_threshold | no capture latch, comparators read directly | latest code 1.618 ns after the preset over the sub_adc bench's search to 1 nV, against 1.646 ns for the gated pair (sub_adc at ss_cold, outside CI); not kept alone |
| e2_margin_threshold | comparators read directly, with help sources on each comparator's latch nodes while it is undecided (kept) | 0.790 ns at ss_cold, latest code 7 ps later than the usual one (stage_threshold, outside CI); 0.566 ns after the preset at the end of the sub_adc bench's search to 1 nV; see "Sub-ADC read from its comparators" |

## Clock generator nodes named like its ports
ngspice folds case, so an internal node named clk was the port CLK and one inverter drove its output onto the clock input without any error, and an internal preset was the port PRESET. Internal nodes now have names no port uses (clk_buf, pulse).

## Preset pulse made from a gate delay and an RC
A kit gate reading a slow RC edge adds 0.2 to 0.6 ns at ss_cold, about three times its delay at ff_hot, so an RC read by a gate moves about 1.9 times over the corners rather than 1.4 times. A preset pulse made of one RC and one gate could not end by 0.45 ns at ss_cold and still last 0.25 ns at ff_hot. The pulse now ends on a second RC behind PHI2's start node, read by the same NOR type as PHI2's start, so the two reading delays cancel. One version also gave a runt PRESET of 0.46 V at ss_cold, because its NOR read the RC node while its own weak pull-up was still rising; the pulse gate now gets a sharp input.

## Sub-ADC capture latch
A clocked StrongARM as the capture latch took 145 to 180 ps at tt and up to 320 ps at ss_cold, because its inputs are logic levels and its internal nodes collapse together, so it was replaced by a cross-coupled latch written during the preset. With one write tail shared by set and reset, a QH rising after the preset still reached the latch node through the floating tail, and at ss_cold DZ came up and DH replaced it 1.7 to 2 ns later. The set switch now sits next to the latch node and the reset has its own tail. Plain readout gates let the wrong output start to rise while the latch settled, so each latch node is read by an inverter whose NMOS source is the other node, which pulls low only once the two nodes are a threshold apart. The reset side is the stronger, so an undecided comparator leaves D = 0.

## Transfer past the end of PHI2 at ss_cold
With the phase latch simulated from its drawing, stage_short at ss_cold left conversions without a fine crossing, and so did the schematic for an input just beyond the lower threshold after one near -200 mV. The stage_threshold bench (inputs from -99 to -95 mV each after -200 mV, and two just below the upper threshold each after +200 mV) left 7 of 14 conversions without a crossing on the design of commit 2d9e730. Reading one conversion at a time on the stage_short deck at ss_cold (schematic, runs outside CI) showed where the 5.7 ns of PHI2 went:

| step, after PHI2 rises | commit 2d9e730 | commit 9935880 |
|---|---|---|
| preset switches closed (PRESETD and PRESETDB) | 0.28 to 0.74 ns | from the sampling edge to 0.97 ns, one gate after the code |
| OUT difference as the switches open, against about -0.7 V of PL - PH | +0.12 to -0.44 V, following the residue before | -0.43 to -0.65 V, following the levels' droop |
| code from the sub-ADC | 0.60 to 0.65 ns | 0.60 to 0.65 ns |
| CODEB falling to EC rising | 0.72 ns (0.36 ns in the NOR that made STARTC, 0.36 ns in the latch) | 0.31 ns |
| X as TRIPC rises, and as the coarse ramp stops | 54 to 62 mV, 64 to 72 mV | 48 to 56 mV, 59 to 69 mV |
| fine slope at X | 27 mV/ns | 27.5 mV/ns, with an X swing of 0.2 V/ns in the coarse phase instead of 0.17 |
| TRIPF rising to E2 falling | 0.37 ns, three gates through DONE | 0.36 ns, two gates and the E2 gate |
| latest E2 fall, and PHI2 | 5.58 ns of 5.73 ns | 4.78 ns of 5.78 ns (4.93 ns with the drawn latch) |

The start path ran through a NOR2 of PHI2B and CODEB, with its two PMOS in series, into both latches' START and 40 fF of wiring, and then through a stack of three 3 um NMOS on OFF. The preset reached the PMOS switch three gates after PRESET, so the switches conducted for about 0.35 ns, mostly after PHI2 had connected the C_A plates and the next stage's 400 fF, and OUT was left between the residue before and its levels. The coarse detector, whose 14:17 pair had been set when the ff_hot coarse end was the limit, trips about 80 mV past its static point at the 0.17 V/ns that X moved at ss_cold, and each millivolt of coarse end costs about 37 ps of fine phase there. The drawn latch added its own wiring (25 fF on OFF, 20 fF on ARM, 10 to 15 fF on START, EN, DONE and TRIP), which delayed the start by 0.15 ns, the coarse stop by 17 ps (5 mV more coarse end) and E2 by 0.13 ns.

A first repair (start path, preset from the sampling edge, coarse pair 14:15, the E2 gate, the redrawn latch) passed stage_threshold with 0.59 ns to spare, but a sequence that alternates between -402 and +402 mV then left the -402 mV conversions at ss_cold without time (-0.04 ns), and a full-scale step up gained time. The next stage's top plates float until E2 rises, about 0.4 ns into PHI2 at ss_cold, so the preset's step on its bottom plates drove them 0.5 V off their bias (NTN reached 1.2 V), and they settled back through their switch after the preset switches had opened, pulling OUT and the start of the coarse ramp with them, by as much as 0.1 V at X. A faster E2 (PHI2B from an inv_8, larger E2 pull-ups) brought E2 up at 0.17 ns but cost 20 uW and did not remove the settling. The repair kept is to hold the preset until the code arrives, so the top plates settle under it. That makes every start the full swing from the levels, which the conversions at the top of the range pay for, so the coarse ramp went to 0.3 mA with the pair at 14:14, and the fine ramp to 8 units. Enabling the coarse detector only when the code arrives saved 15 uW, but the detector then woke too late for a conversion at the bottom of the range after one at the top, whose start lies close to the trip point, and the coarse end grew so much that the margin fell by up to 0.8 ns, so the detector still comes on at the end of the PRESET pulse.

What was built:
- CODEB is high whenever PHI2 is low, because the sub-ADC's outputs are closed then, so an inv_8 makes STARTC from CODEB (nor3_2), and the latch's OFF stack is 6 um a device with a 12 um pull-up on EN.
- PRESET starts at the sampling edge, from a clock tap of its own, and still ends on the RC behind PHI2's start node, 0.71 ns after STROBE1 at ss_cold (XRP 31 um). The preset switches stay closed during PHI2 until one gate after CODEB falls, so OUT, the C_A plates and the next stage's capacitors are on the levels when the ramps start, three gates after CODEB. What is left of the history is the levels' own droop, up to 0.2 V at OUT from a run of residues at one end of the range, because each preset moves about 0.3 pC into 4 pF.
- The coarse ramp carries 0.3 mA (60 units), the coarse pair is 14:14 (static trip -23 mV at tt, -26 mV at ss_cold, -20 mV at ff_hot) and the fine ramp has 8 units. The fine detector's XR4 is 13.7 um, which moves the residue offsets by about +5 mV and centres them over the corners.
- E2 is one AOI gate on the armed fine latch's ARM, now a port of the latch, and the fine ramp's EFB, so the DONE path and its wiring are off the way to E2.
- PHI2 ends later (XRL 26 um): 5.78 ns, with 3.39 ns of tracking at ss_cold.
- The phase latch is redrawn in two rows facing one channel, 406 um2 instead of 1770 um2, with about half the wiring (OFF 7.3 fF, ARM 8.4 fF, START 11.1 fF, EN 9.0 fF, TRIP 6.8 fF). On its own bench the extraction is about 10 % slower than the schematic.

The drawn latch's wiring costs power, about 58 uW at tt with the old drawing and about 20 uW with the new one, and the complete preset costs about 25 uW. The fine ramp's dump branches therefore carry current only while E2 is high, from PHI2 rising to the fine stop, and the coarse detector is enabled by one NOR3 from the end of the PRESET pulse instead of through the SEEN latch, which is gone. stage_short at tt read 1.769 mW (run outside CI of commit 9935880, drawn latch).

On the same design with the drawn latch (runs outside CI): stage_threshold at ss_cold has no faulty conversion and 0.54 ns from the last E2 to the fall of PHI2, the alternating sequence at ss_cold leaves at least 0.62 ns, and the sequence +0.05, +0.4, +0.05, -0.4, +0.05, +0.3, -0.35, +0.1, -0.25, +0.35, -0.4, +0.4 V at tt with VDD at 1.08 V leaves at least 1.35 ns. With the kit's standard cells also extracted from their layouts (a configuration outside the project, on the design before the preset hold), stage_threshold and stage_short at ss_cold ended 0.66 and 0.84 ns before PHI2 fell.

## Calibration walk of the model over three codes
In the CI run of commit 9935880 the model bench stopped at ff_hot: the trim codes were still moving after 400 windows. With the residue offsets centred (+4.2 to +4.5 mV at ff_hot), each comparator's two events are about as frequent at balance, and with the 11 mV trim step of ff_hot a window's random surplus of either kind stepped the code, so the walk went on over three neighbouring codes, while the settling check asked for two. The check now also takes a walk that has kept within three neighbours for twice the hold, 64 windows, with the code held most often. The model then settles at codes 0 and 0 at ff_hot after 64 windows (SNDR 56.31 dB), and tests/test_pipeline.py holds those parameters as a case.


## Late code beside the thresholds at ss_cold
At ss_cold an input within a few tenths of a millivolt of the lower threshold could end its transfer after PHI2 fell (issue filed on the design of commit 7b09290). Reading the capture latch on stage probes (stage_short's deck with its own inputs, schematic, runs outside CI) showed the cause. Near its threshold the comparator decides within the last 0.1 to 0.2 ns of the preset. The set then pulls one latch node down at once, while the other rises only through the 0.5 um weak pair, so both nodes are low and nearly equal (0.05 to 0.2 V) when the writes open, and the weak pair took up to 1.1 ns to settle from there. DL, and CODEB with it, reached the stage up to 0.9 ns later than usual, and a D = -1 residue near the top of its sub-range needs about 4.2 ns after the code. The comparator's decision time changes little over a few tenths of a millivolt there (on one probe QL had reached 0.54 to 0.61 V 0.1 ns before the capture for every input from -95.2 to -95.5 mV), so the window of slow captures is that wide, and the former 1 mV steps of stage_threshold fell on either side of it.

The stage_threshold bench now steps the lower inputs by 0.1 mV from -96.9 to -95.5 mV and the upper ones by 0.25 mV from +95.75 to +96.5 mV, and it reads the time of CODEB falling beside that of E2. Its new row e2_margin_threshold holds it to the 0.5 ns of e2_margin. On the design of commit 7b09290 it reads 0.170 ns at -96.8 mV, and its latest code comes 0.92 ns later than usual at -96.7 mV (run outside CI, the bench of this commit on the former sub-ADC); function_threshold stays met there, because the conversion that had no crossing on the issue's inputs lies between two steps.

Each capture latch now has a second cross-coupled pair, 2 um NMOS with a 4 um tail on preset_b and 1 um PMOS with a 2 um head on PRESET, off while the preset writes, which regenerates what the writes left. The bench then reads 0.219 ns, with a code 0.44 ns late at -96.0 mV, which is better but does not meet the row. Attempts, each on stage probes or the stage_threshold bench at ss_cold (schematic, outside CI):

| latch | result |
|---|---|
| gated pair, 2 um NMOS and 1 um PMOS (kept) | stage_threshold 0.219 ns, latest code 1.30 ns; a probe at +95.64 mV took D = 0 at 1.26 ns with 0.37 ns left |
| weak PMOS 1 um always on, gated 1.5 um NMOS | the 0.75 um reset no longer overturned the decision before: +93.1 mV took D = +1 and +94.1 mV D = 0 at 1.29 ns, code out of order |
| transmission gates from QH and QL into the nodes, weak pair kept | the weak pair drove QL back to 0.4 V through the gate, and both comparators' thresholds moved by more than 3 mV |
| gates behind two inverters, no weak pair | the path took about 0.25 ns and left both nodes low; -96.42 mV had no crossing (code 1.48 ns) |
| inverse node behind three inverters | the path was slower still, and the capture thresholds moved out by over 1 mV |
| PMOS pull-ups on the writes, gated by QL and QH | the extra load on Q slowed the comparators, and the thresholds moved out by about 1.5 mV |
| the same with dummy loads on QB | the comparators stayed slow (QL 0.4 V at the capture for -96.9 mV) |
| weak PMOS 1 um, reset 2 um | the comparators slowed and the thresholds moved out |
| gated pair with 2 um PMOS | codes of 1.67 ns (D = 0, -95.52 mV) and 1.48 ns (D = 0, +95.54 mV, 0.16 ns left) |
| the same with a deadline that forces an undecided latch to its reset | the RC deadline came 0.5 ns after the preset at ss_cold; -95.52 mV took 1.29 ns and left 0.22 ns |
| writes of 1 um with that pair | the lower threshold moved to about -95.1 mV, and -94.42 mV took 1.10 ns |
| writes of 1 um, 3 um pair | the writes no longer reset the decision before: an undecided comparator (QH 0.23 V, QBH 0.24 V) took D = +1 after +200 mV |
| writes of 2 um, 3 um pair | the same memory of the conversion before |
| 1 um precharge on preset_b instead of the weak pair | no memory, but at +96.79 mV DZ opened before DH as a readout released late, and there was no crossing |
| the same with the readouts held high through the preset | stage_threshold 0.340 ns, latest code 1.19 ns |
| the same with the readouts' NMOS opened through the preset | stage_threshold 0.494 ns, latest code 1.18 ns, usual code about 0.1 ns later; stage_short 1.812 mW at tt against 1.769 mW, since the precharge draws through a write for the whole preset; the sub_adc bench's search to 1 nV found a code 1.78 ns after the preset, against 1.03 ns for the former latch |
| the same with a 0.5 um precharge | 1 of 38 without a crossing, 0.028 ns, code 1.92 ns |
| write switches of 1 um, 2 um precharge | DL waited for the upper latch's weakly written "not above" and came 1.47 ns after PHI2 rose in every conversion |
| reset switch next to the node, 3 um NMOS pair | -96.42 mV had no crossing (code 1.54 ns) |
| cross-coupled 1 um PMOS in place of the precharge | 1.788 mW at tt, usual code 0.975 ns, and the lower capture threshold moved beyond -97 mV |

The kept latch draws about 5 uW more at tt (stage_short 1.774 mW, run outside CI) and leaves the usual code and both capture thresholds where they were. The row stays in signoff/pending with 0.219 ns. What limits every version is the regeneration of a latch left near balance at 1.08 V and -20 C: both of its pairs then sit near their thresholds, and the nodes split with a time constant of 0.1 to 0.15 ns (fitted on the probes' latch nodes). A capture that decides in a bounded time needs either more time for the comparators before the preset ends, so that fewer inputs leave the latch near balance, or a faster start of the transfer, so that the latest code still fits; neither was tried in this round.

## Sub-ADC read from its comparators
The gated pair left the latest code on the sub_adc bench's threshold search to 1 nV at 1.646 ns after the preset at ss_cold (run outside CI on the design of commit dcde702, against 0.261 ns for a clear decision), so the 0.219 ns of stage_threshold held only on its 0.1 mV steps. Probing the upper comparator at ss_cold (its inputs stepped towards the threshold, outside CI) showed that the comparator itself is slow there, not only the capture latch behind it. After about 0.3 ns both latch nodes of an undecided StrongARM settle near 0.53 V with DP and DN at VSS. Both cross-coupled pairs then sit near their thresholds at 1.08 V and -20 C, carry a few microamps, and split the nodes at about 0.17 ns per e-fold: 2.5 mV from the threshold decided 0.57 ns after the strobe, 1 uV 2.05 ns after it. The capture latch sampled that slow decision at the end of the preset and then had a balance point of its own with the same weakness, which the twenty latches above could narrow but not remove.

Two changes together repair it:

- The capture latch is gone. The StrongARMs hold their decisions while STROBE1 is high, through PHI2, so each output of a comparator is read by an inverter whose NMOS source is its other output, as the latch nodes were read before. A readout pulls low only once Q and QB are a threshold apart, and Q and QB rise together while a comparator integrates, so a comparator that decides late moves one output once. The outputs still open two gates after the preset ends, so nothing reaches the plates during the preset. Alone this changed little at the threshold (1.618 ns at the end of the search), but the usual code came about 0.1 ns sooner (0.159 ns after the preset) and the sub-ADC drew 26.5 uA instead of 32.4 uA at ss_cold.
- Each StrongARM gets two PMOS sources from VDD (0.6 um by 0.5 um) onto its latch nodes, switched by a new port HELPB. The sub-ADC holds HELPB low while both of a comparator's readouts are high, so the sources feed the nodes from the reset until the comparator has decided and carry nothing after. With about 24 uA a side at ss_cold from a fully-on gate, the undecided nodes settle higher and the NMOS pair, well on there, splits them at 40 to 57 ps per e-fold. Sources of 0.3 um gave about 70 ps; 1.2 um gave no gain for more current; 2.4 um pulled the nodes up so far that every decision came later. The range detector's StrongARMs have HELPB tied to VDD and are as before.

On the sub_adc bench (schematic, outside CI) the latest code over the search to 1 nV now comes 0.566 ns after the preset at ss_cold and 0.112 ns at tt, against 0.159 and 0.103 ns for a clear decision; the sub-ADC draws 31.5 uA at ss_cold. Without the capture latch's D = 0 window for a comparator that had not decided by the end of the preset, the thresholds in the stage at ss_cold moved from about 96 mV to about 93.3 mV from zero, so stage_threshold now steps from 92.9 to 93.7 mV on both sides in 0.1 mV steps. It has no conversion without a crossing, and its latest code (0.826 ns after PHI2 rises) is 7 ps later than the usual one, with 0.790 ns from the last E2 to the fall of PHI2 (row e2_margin_threshold, met). The stage benches do not reach an input within microvolts of a threshold, so the stage was also probed there (outside CI, schematic, ss_cold): a copy of stage_threshold's deck with two conversions after start-up, -200 mV and then the input, run for eight inputs at a time, each round keeping the part of the bracket where D changes. In that deck the lower threshold lies at -92.846 mV at the stage's source. The code comes 0.07 ns later than usual 3.3 uV from it, 0.23 ns at 0.26 uV, 0.32 ns at 53 nV and 0.43 ns at 7.6 nV, where 0.25 ns are left from E2 to the fall of PHI2. Within 0.1 nV of the threshold, on the D = -1 side, the code came 0.67 ns late and the conversion had no fine crossing; its reconstruction error, (D Vref + Vres)/2 - Vin, is -0.29 mV against about -2.07 mV for its neighbours, so it lies about 1.8 mV off them, input-referred. Every input tried that was 0.1 nV or more on the D = 0 side converted, because a D = 0 residue there needs less time. So each decade closer to the threshold costs about 0.1 ns at the stage, and the helped comparator still leaves a window of a few nanovolts beside the lower threshold at ss_cold in which the transfer can end after PHI2 falls; the upper threshold was not probed at the stage. No circuit that decides in a bounded time closes such a window entirely: a deadline that forced an undecided comparator would have a balance point of its own. Two stronger helps were probed on the comparator alone: help sources of 1.2 um with a 3 um NMOS pair, and 0.6 um sources 0.3 um long, split at about 36 and 34 ps per e-fold against 42 ps for the kept sources in the same probe, about one decade more at the stage; they were not adopted, since they do not change the conclusion and cost help current. The window stays open in signoff/pending (threshold_metastable).

This drops a part of the plan's second revision ("Other repairs"): there the sub-ADC captures each comparator in a cross-coupled latch when the preset ends, so that an undecided comparator gives exactly D = 0 and the reference switches move once at a fixed time. At 1.08 V and -20 C no latch sampled at a fixed time gave its code at a fixed time, because the sample itself can balance it. The design keeps what the review's W1 asked for, no output before the preset has ended and at least 0.7 ns for the comparators at ss_cold, and each reference switch still closes once; the code's time is now set by the helped comparator instead of by a capture.

The trim bench's search for FH and FL covered 96 mV either side of +-200 mV, while the residue that trips them sits about 50 mV beyond that, where the switch's charge moves OUT. With the changed netlists the mismatch run draws other values for each sample (samples 11 and 15, which passed on the design before, give other FH, FL and residue offsets now), and 3 of 30 samples at tt then put FH or FL at the edge of that search, which failed. The search now covers 150 mV either side in 2.3 mV steps. The trim bench at tt then passes all 30 samples, with a worst threshold error of 16.76 mV after trim and 30.64 mV before (run outside CI, and the same in the CI run of commit 20b0626). The worst sample after trim has its FH comparator 38 mV high, so FH rarely fires and the calibration leaves the upper code at 0; that is the untrimmed range comparators' spread, which the calibration cannot see past.

In the CI run of commit 20b0626 on a clean clone, .ci/run took 22 minutes and 135 CPU-minutes, against 38 minutes and 247 CPU-minutes for commit f8ba6d5, and each stage bench ran in about half the time; the cause of the speed-up was not looked into. Two later runs of the same design (commits edbe585 and 5abf8dc) took 26 minutes and 160 and 163 CPU-minutes, so the first run was the quick one and the CPU time still lies over the aim.

## Code and flags for the calibration engine
The engine takes its inputs at each CLK rise, but PHI2 outlasts CLK low, so at every rise a conversion's code is still on DH and DL while its flags are strobed only after PHI2 has ended, as PHI1 rises. The range detector then dropped them again when its StrongARMs reset as PHI1 fell with CLK, so no CLK rise saw a conversion's code together with its flags. The calibration bench's timed test showed it: fed the windows of the stage_short waveforms at tt (design of commit 20b0626, code from 0.942 to 6.066 ns and flags from 6.554 to 10.571 ns after the sampling CLK fall), the engine left both codes at 0 from every +-50 mV case, 32 failed checks. The bench had driven the engine from the model with each conversion's code and flags at one edge, so it could not show this.

Two changes repair it:

- Four kit latches (sg13g2_dlhq_1) follow the range comparators and are open while PHI1 is high. They close as PHI1 falls, two gates ahead of the comparators' reset on STROBE2, and hold each flag until PHI1 rises again about 1.2 ns after the next CLK rise. So the flags of a conversion sit steady across the CLK rise after the one that ends its PHI2.
- The engine keeps each code for one clock and pairs it with the flags it takes at the next rise. The first rise after reset has no code kept and counts no flags.

Both are needed. The former engine fed the latched flags paired each conversion's flags with the next conversion's code and missed 71 checks on the timed test (run outside CI). With both, the timed test converges from every +-50 mV case, and the closed-loop test now drives each conversion's flags one clock after its code.

stage_short now measures where the outputs are held against the CLK rises (stage_post --output-timing). The code's window comes from the DH and DL pulses, and the flags' window from the edges of PHI1, because the flags themselves still read wrong (flag_errors). On the schematic, outside CI, the code is held from 0.94, 1.36 and 0.72 ns after the sampling CLK fall to 6.06, 6.63 and 5.79 ns at tt, ss_cold and ff_hot. The least setup to the engine's CLK rise is 4.06, 3.64 and 4.28 ns, and the least hold 1.06, 1.63 and 0.79 ns, against the new rows engine_setup (at least 3 ns) and engine_hold (at least 0.2 ns). The engine's constraints had taken its inputs as settled 4 ns after a CLK rise, which the code, settling about 6 ns after it, never met. They now take 7 ns, and the flow's worst setup slack fell from 2.777 to 0.427 ns, with the held code adding about 1,000 um2 of core area (flow bench, outside CI). The latches add about 8 uW at tt (stage_short, 1.776 mW against 1.768 mW).

The range bench (`python3 -m boorza.trim --range`) fails at tt as it did before the latches: its FH search at a residue common mode 30 mV below VDD/2 never sees FH set within 48 mV of its threshold (run outside CI on this design and on commit a38c148). It is not part of CI, and range_corners in signoff/pending covers it.
