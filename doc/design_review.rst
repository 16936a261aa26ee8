Design review
=============

Before any design work, the plan's failure cases were worked through step by step against the specification, and a second reading of the plan later added the cases S1 to S3. The cases V1 to V7 come from the review of the plan's revision after the first cut, and W1 to W7 from the review of its second revision, which finds time for the fine phase. Each row gives the failing case, how serious it is, what the design does about it and which test or run in this project shows it. A run named here is a bench of signoff/boorza.toml at the corner given, and its figures come from the CI run of commit 9935880 unless the row names another, and "pending" means the row is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 0.5 ns fine detector leaves the fine overshoot (about -67 mV at tt) on the held residue, so every conversion misses the 25 mV reconstruction limit and residues near -Vref clip in the next stage.
     - serious
     - The fine detector has a built-in offset (unequal rppd loads on its preamp) sized to the fine overshoot of the whole fine loop, detector, latch and E2 driver.
     - ``stage`` bench at tt: ``mean_error_mv``, ``residue_peak_mv``, row ``function_typical``; row ``function`` at every corner. Figures in the README's results, from the CI run it names.
   * - R2
     - The fine detector still reads crossed from the preset when the fine phase starts, so a latch reset by its level ends the fine phase at once, at the top of the coarse overshoot.
     - serious
     - ``phase_latch`` arms only after its detector has read not crossed inside the phase, and E2 is taken from the latch's DONE, which cannot set before it is armed.
     - ``stage`` bench at every corner: ``fine_min_ns``, ``faulty_conversions`` (rows ``function`` and ``function_typical``).
   * - R3
     - The noise budget left out the noise gain of X, the capacitor corner and two terms, so a bench measuring only the sampling network and the detector would read 156 to 175 uV while the total is near 210 uV.
     - serious
     - The ``noise`` bench prints every term (sampling, next-stage sampling, transfer switches, fine detector with the noise gain of X, fine ramp current over the fine phase) and the total, labelled an estimate from .noise.
     - ``noise`` bench at 85 C, row ``noise`` (pending with its figure).
   * - R4
     - Each picosecond of coarse loop delay costs several in the fine phase, so a slow coarse loop pushes E2 past the fall of PHI2 at ss.
     - serious
     - The second revision lowers I_C to 0.3 mA, so the loop's delay costs less coarse end, runs I_F (about 46 uA) from the start of the coarse phase and lengthens PHI2. The coarse loop reads 0.257 ns at tt and 0.276 ns at ss_cold on the ``coarse_loop`` bench, which still drives X at 0.6 V/ns, and E2 falls at most 3.73 ns (tt) and 4.90 ns (ss_cold) after PHI2 rises on the ``stage`` bench.
     - ``stage`` and ``stage_short`` benches: ``e2_latest_ns``; rows ``coarse_loop_delay`` and ``coarse_loop_delay_typical`` (pending); recorded runs ``make stage-ss-hv`` and ``make stage-ss-hot``.
   * - R5
     - Without an SNDR budget the plan's own limits give 54.1 dB at -1 dBFS.
     - serious
     - SNDR budget line in the plan (56.7 dB, 57.3 dB in its second revision). With the gain within 0.2 % and the three codes alike, the stage model's 10-bit pipeline gives 56.93 dB at tt, 57.26 dB at ss_cold and 56.31 dB at ff_hot (model bench, CI run of commit 20b0626).
     - ``model`` bench, row ``sndr`` (met).
   * - R6
     - The range comparators see the residue common mode (0.54 V at 1.08 V) against taps at 0.6 V, so their thresholds move with the common mode.
     - minor
     - OUT is now preset to PL and PH, which hold its common mode near 0.6 V at every corner. The flags are still wrong for another reason (OUT after PHI2 does not hold the residue), see row ``flag_errors``. A capacitively coupled detector held every threshold within 6 mV over the common-mode range but cost 0.09 mW and is not used (design notes).
     - ``stage_short`` at every corner, row ``flag_errors`` (pending); ``range`` bench (``make range_corners``, not rerun, pending item ``range_corners``).
   * - R7
     - With the residue offset uncancelled the calibration needs more trim than the 4 bits give, and a wrap from +7 to -8 would jump 120 mV.
     - minor once R1 is fixed
     - R1, and the calibration rule saturates at -8 and +7.
     - ``tests/test_calibration.py`` (saturation at both ends, no wrap); ``calibration`` bench, whose cocotb testbench drives the engine's RTL to both rails with a forced +-100 mV offset (row ``calibration_bench``, met), and the planted fault ``trim_wrap``.
   * - R8
     - The stage bench also running the model's block benches exceeds its CPU budget.
     - minor
     - The model runs as its own bench. The stage bench runs only the model's transfer deck (about 3 minutes a corner) for ``model_error_mv``, and is still the longest run of CI.
     - CI time recorded in the README.
   * - R9
     - At ss_cold OUTP peaks near 0.87 V against the 0.84 V of the compliance budget.
     - minor
     - OUTP now starts from PL and the coarse current is 0.3 mA, so the PMOS source has more headroom at the top of the range. Its current falls only above 0.8 V, which moves only the coarse end.
     - row ``function`` at ss_cold.
   * - S1
     - A coarse end only 20 mV past zero does not let the fine latch arm when the fine detector's built-in offset is +32 mV at X, and X falls further while TRIPF recovers.
     - serious
     - The coarse end must exceed the fine trip point plus the fall of X during TRIPF's recovery at every corner and sample. The coarse pair (14:14) holds the coarse end at 50 to 70 mV at X at every corner, and the fine detector's static trip is a few mV.
     - ``stage_short`` at every corner and ``stage_mismatch`` over 10 samples at tt (row ``function_mismatch``): every conversion arms and finds its crossing.
   * - S2
     - A residue offset that depends on D passes every row but costs about 3 dB of SNDR, because the model has one coarse/fine offset.
     - serious
     - The stage bench prints the residue offset of each code, against the reference at the stage's pins, and the model takes one offset per code from each corner. D = 0 now drives C_S through the same switches as the other codes (W6).
     - ``stage`` bench: ``offset_dm1_mv``, ``offset_d0_mv``, ``offset_dp1_mv``; the ``model`` bench takes one offset per code at each corner (its ``offset_error_uvrms`` term).
   * - S3
     - No bench measures the sampling distortion of a 40 MHz input, and the model's SNDR holds none.
     - serious
     - Bootstrapped NMOS input switches. The ``sampler_tone`` bench drives the sampler from its 50 ohm source with a full-scale 39 MHz tone: 0.024 mV rms of input-dependent tracking error at ss_cold, the worst corner. The ``model`` bench takes the tracking error and memory from the same deck at each corner.
     - rows ``sampler_tracking`` and ``sampler_memory`` at every corner.
   * - V1
     - A fine detector band-limited for noise stops the fine latch arming.
     - serious
     - The detector is always on and bought its noise with a 48 um pair at 300 uA. Its trip point on the fine slope moved by 8 mV over the corners on the ``zcd_fine`` bench (schematic, recorded in the design notes before this revision), and its noise is the largest term of row ``noise``.
     - ``zcd_fine`` bench (arming within 0.39 ns at every corner); ``stage_short`` at every corner; ``stage_mismatch``; row ``noise`` (pending).
   * - V2
     - The ss_cold timeline misses its margin with a 0.25 ns coarse loop.
     - serious
     - Superseded by the second revision (W2): the preset ends on an RC, PHI2 lasts 5.78 ns at ss_cold, and the E2 margin there is 0.890 ns (row ``e2_margin``, met, CI run of commit 20b0626).
     - ``stage_short`` and ``stage`` at ss_cold: ``e2_latest_ns``; ``make stage-ss-hv`` and ``make stage-ss-hot`` (recorded).
   * - V3
     - The load network's lag changes with the output level.
     - serious
     - The C_A output switch and the next stage's input switch are both bootstrapped NMOS, the first half the width of the second, so the two branches share one time constant and their lags and relaxations cancel.
     - ``stage`` and ``stage_short`` at every corner: ``inl_mv`` and ``gain``.
   * - V4
     - The SNDR budget left out input tracking.
     - serious
     - Bootstrapped input switches; the tracking error is measured at every corner.
     - ``sampler_tone`` bench, rows ``sampler_tracking`` and ``sampler_memory``; the ``model`` bench's ``tracking_error_uvrms`` (31 uV at tt) in row ``sndr``.
   * - V5
     - A level-shifting capacitor loads the coarse ramp.
     - minor
     - A fine ramp behind 0.3 pF level-shifting capacitors was built on its own bench but not used, because of its load and its reset (design notes). The steering switches moved under the cascodes instead.
     - ``stage_short`` at ss_cold: ``gain``.
   * - V6
     - OUTP passes the compliance budget at ss_cold.
     - minor
     - The coarse end is 50 to 70 mV at X at every corner, and OUTP starts from PL, so OUT ends nearer the residue.
     - ``stage_short`` and ``stage`` at ss_cold.
   * - V7
     - The sampling noise term does not hold at 125 uV.
     - minor
     - The budget is rebuilt on the measured term, which is 121 uV with the bootstrapped switches at tt and 85 C.
     - ``noise`` bench at every corner.
   * - W1
     - Capturing the code when PHI2 rises leaves the comparators about 0.4 ns after STROBE1, less than one needs at ss_cold, so every conversion there would take D = 0.
     - serious
     - The sub-ADC's outputs open as PRESET falls, which the clock generator places 0.71 ns after STROBE1 at ss_cold, and give DH, DL and DZ one-hot from then until PHI2 falls, read from the comparators, which hold their decisions through PHI2. A comparator still undecided then delays its code instead of giving D = 0 (the plan's capture latch balanced and settled late; design notes), and help sources on its latch nodes make it decide quickly. Each reference switch closes once. The C_S plates float during the preset, so X stays negative whichever code follows.
     - ``sub_adc`` bench (a search to 1 nV at the upper threshold, outside CI), ``clock`` bench (``preset_after_strobe_ns``), ``stage_short`` at ss_cold (``faulty_conversions``), ``stage_threshold`` at ss_cold (row ``e2_margin_threshold``).
   * - W2
     - The PHI2 budget does not close at ss_cold: the coarse start, the opposing fine current and the largest coarse end need about 7.3 ns against 6.2 ns.
     - serious
     - The preset starts at the sampling edge, its pulse ends on an RC in the clock generator (0.42 ns after PHI2 rises at ss_cold), and its switches hold OUT until the code is on the plates. The transfer starts about 1.1 ns after PHI2 rises there, 0.3 ns after the code, not the 0.7 ns budgeted (see the design notes: a start under the preset moved X before a late code arrived). OUT is preset to PL and PH just outside the residue range, the coarse ramp moves X at about 0.2 V/ns at ss_cold, and the fine source runs from the start against the coarse one, so there is no hand-off. PHI2 lasts 5.78 ns at ss_cold.
     - ``stage`` at every corner: ``e2_margin_ns`` (row ``e2_margin``); ``stage_threshold`` at ss_cold (row ``function_threshold``); ``clock`` bench, row ``transfer_phase``. The phase latch is simulated from its drawing, the rest of the core is not yet (pending ``core_layout``).
   * - W3
     - A split with PHI2 of 6.2 ns leaves the next stage too little time, and a 45 % or 55 % CLK moves both phases by 0.5 ns.
     - serious
     - PHI2 is CLK low plus an RC delay (5.78 ns at ss_cold with a 50 % CLK on the ``clock`` bench) and PHI1 tracks for 3.39 ns there. The clock generator keeps its gaps at 47 % and 53 %, and the short stage bench finds every crossing at both at ss_cold and ff_hot (``make duty``, recorded, at least 0.54 ns of E2 margin). A 47 % CLK leaves PHI1 3.09 ns of tracking at ss_cold, under the budget, so the datasheet states 50 % to 53 %.
     - ``clock`` bench at 47, 50 and 53 % (rows ``transfer_phase`` and ``tracking_phase`` at 50 %); ``make duty`` (stage_short at ss_cold and ff_hot with 47 % and 53 %, recorded); ``sampler_tone`` memory at every corner.
   * - W4
     - A detector with a 0.45 ns time constant lags the coarse ramp and cannot read "not crossed" during it.
     - serious
     - Not built in this revision: the fine detector is still the wide always-on cell. The coarse end is held at 50 to 70 mV at every corner (coarse pair 14:14) so that the fine phase lasts at least 1.5 ns at ff_hot, about three detector delays.
     - pending ``noise``; ``stage_short`` at ff_hot (``fine_min_ns``, ``inl_mv``).
   * - W5
     - C_X of at most 120 fF cannot be met with the drawn wiring, so the noise gain of X is about 1.25.
     - serious
     - The stage now carries the drawn core's wire loads on X (51 and 49 fF, 9 fF between the sides). C_X from simulation and the quieter detector are the next step.
     - ``noise`` bench (pending).
   * - W6
     - The D = 0 offset is mostly the coarse current's drop across the mid-rail short.
     - minor
     - D = 0 now puts two of each side's four C_S units on REFP and two on REFN through half-width switches, so every code drives C_S through the same switches.
     - ``stage_short`` and ``stage`` at every corner: ``offset_dm1_mv``, ``offset_d0_mv``, ``offset_dp1_mv``.
   * - W7
     - With 2.3 ns of tracking the memory of the previous conversion is about 0.66 mV.
     - minor
     - PHI1 tracks for at least 3.3 ns at ss_cold (3.39 ns on the ``clock`` bench).
     - ``sampler_tone`` bench at every corner, row ``sampler_memory``; ``clock`` bench, row ``tracking_phase``.
   * - T1
     - At ss_cold the transfer started 1.1 ns into PHI2 and the drawn latch added 0.5 ns, so conversions beside a threshold missed PHI2.
     - serious
     - Three-gate start, preset held until the code, latch redrawn.
     - ``stage_threshold`` at ss_cold, row ``function_threshold``.
   * - T2
     - At ss_cold a comparator near its threshold, and its capture latch, settled over 1 ns late.
     - serious
     - Comparators read directly, helped while undecided: codes 7 ps late, 0.790 ns left (CI, 20b0626); a nanovolt window stays (pending).
     - ``stage_threshold``, row ``e2_margin_threshold``.
   * - T3
     - The engine on CLK never saw a conversion's code and flags together, since the flags came after PHI2 and were dropped as PHI1 fell.
     - serious
     - Flags latched on PHI1 until it rises again, and the engine keeps each code one clock.
     - ``calibration``, row ``calibration_timed``; ``stage_short``, rows ``engine_setup`` and ``engine_hold``.
