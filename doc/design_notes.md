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
