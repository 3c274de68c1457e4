Design review
=============

The plan for zanchop was reviewed before any circuit was drawn, by working concrete failing cases
through it. The table keeps each finding, the fix taken into the design, and the bench or test
that shows it handled now. A second review of the plan and the specification added the cases
S1 to S3, a review of the first cut with its revised plan added D1 to D15, and the model and the
FSM's bench against it added M1 to M3. Figures are from
the schematic unless they name the extracted core. A figure names the bench and corner that made it, and
the sign-off run named in the README's results where it comes from CI.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, figure, status
   * - R1
     - A boost capacitor on the unchopped pins returns alternating charge and boosts nothing; on
       cip/cin with CHpf straight it lowers Zin to about 13 MOhm.
     - serious
     - Cpf on cip/cin, driven through CHpf crossed in phase 1 by the output that moves with that
       input.
     - zin bench at every corner: 1473 MOhm at typ, 1326 MOhm at slow_cold, 548 MOhm at fast_hot
       (sign-off run); 28 MOhm at typ with Cpf removed (a run outside CI). Met. The planted fault
       (CHpf straight) is not built yet and is listed.
   * - R2
     - The Zin budget ignored the closed loop's phase at 50 Hz.
     - serious
     - Cpf = Cfb from the same unit; fc of at least 300 Hz at every corner.
     - zin bench at every corner (above); row fc on the stability bench at every corner, 348 Hz
       at slow_cold the lowest (sign-off run before the last changes, 2026-12-23). Met.
   * - R3
     - A passive servo could not set a high-pass with the choppers running.
     - serious
     - Servo removed; Rfb sets the corner with the choppers held; an electrode's DC offset passes
       at full gain, to be stated in the datasheet (not written yet).
     - eoffset bench at typ (run by make checks in CI): +2 mV gives 207 mV of differential DC
       output and -2 mV gives -204 mV, outputs within 0.333 to 0.611 V, 200 Hz gain 37.73 and
       37.66 dB against 37.71 dB with no offset. Met at typ; the other corners are not run. See
       S1 for larger offsets.
   * - R4
     - Calibration trapped the electrode voltage and the un-reset output at vg.
     - serious
     - CHin open and cip, cin, vgp, vgn at vcm during calibration; one orst cycle at the end;
       chop_en taken on a clkch edge.
     - channel bench, tone running through calibration: done at 1.67 ms, then 40.14 dB at typ,
       40.34 dB at slow_cold and 39.98 dB at fast_hot over the last 40 Hz period (sign-off run).
       Met.
   * - R5
     - A trim bench closed through Rfb reads leakage, not offset.
     - serious
     - Open loop, inputs driven about vcm, sign of vod at zero input, offset from a .dc crossing.
     - trim bench: code 15 at typ with no mismatch; the FSM in the channel bench picks code 15 at
       typ. Offset row: 1.30 mV worst of 40 samples at slow_cold and 70 C. Met. On mismatch
       samples see S3.
   * - R6
     - Pseudo-resistors were budgeted at typ only.
     - serious
     - Rfb of at least 1 TOhm at fast_hot for abs(V) below 50 mV.
     - row rfb on the pseudores bench: 3.6 TOhm at typ, 125 TOhm at slow_cold, 38 GOhm at
       fast_hot (sign-off run). Missed at fast_hot, listed; the gain at fast_hot is 39.56 dB, 0.06 dB
       above its limit.
   * - R7
     - The CMFB sense node was never reset, so start-up took milliseconds.
     - serious
     - Sense resistors shorted while orst is high.
     - startup bench: 15.0 us at typ, 114.3 us at slow_cold, 12.3 us at fast_hot (sign-off run),
       after the vcm stack was made stronger. Met.
   * - R8
     - The OTA input common mode had no defined source.
     - serious
     - vcm exported for the body electrode; pair in its own well; a common-mode-only path from vg
       to vcm.
     - row vg_bias on the noise bench: vg - vcm 12.6 mV at typ and 1.0 mV at fast_hot, gate current
       1.26 pA and 2.11 pA. At slow_cold no held operating point converges, and a 3 s held
       transient (outside CI) shows vg - vcm above 105 mV and rising. Listed.
   * - R9
     - CI time was not budgeted.
     - serious
     - 3 ms then one tone period, sine fits, at most 2 minutes a long run at typ.
     - Run times at typ with signoff sim (one bench at a time, other runs beside it): gain
       122 s, zin 98 s, power 9 s, startup 17 s, stability 21 s, noise 12 s, channel 634 s,
       calcheck about 40 s a sample, trim about 6 s a sample. The channel, gain and cmrr benches
       miss the 2 minute budget; listed.
   * - R10
     - The stability row would have failed on a moving high-pass corner, not on peaking.
     - serious
     - The figure is the peak at or above 100 Hz less the 100 Hz gain.
     - stability bench: peak 0 dB at typ and 0.05 dB at fast_hot, common-mode overshoot 3.4% and
       7.2% after the CMFB mirror was made smaller (27.7% and 31.3% before). Not measured at
       slow_cold. Listed.
   * - R11
     - A non-overlap gap in CHout left the fold nodes without a path.
     - serious
     - CHout make-before-break; the other choppers break-before-make with a 10 to 20 ns gap.
     - gain bench prints the output common-mode glitch: 2.8 mV at typ, 11.0 mV at slow_cold,
       2.8 mV at fast_hot (sign-off run). Met.
   * - S1
     - The running channel has no high-pass for an electrode's DC offset. 10 mV between the
       electrodes saturates the output and the tone is lost.
     - serious
     - A DC servo (a chopped pseudo-resistor integrator on the outputs, fed back through CHhp and
       Chp to vg), as D2.
     - See D2. Open, listed (eoffset_gain).
   * - S2
     - A short reset during run could start calibration while CHout still chops, so the first
       decision is taken in the wrong phase.
     - serious
     - Already in the design: cal clears clkgen's chop_en synchroniser asynchronously, which forces
       CHout, CHfb and CHpf into phase 1 and opens CHin at once.
     - calreset bench, row cal_forces_phase1: cal pulses at six phases of clkch, the worst time to
       phase 1 is 29 ns at typ, 42 ns at slow_cold and 20 ns at fast_hot. Met.
   * - S3
     - Every binding row passes when the transistor calibration picks a wrong code, because no
       bench compares the FSM's code with the right one on a part with real offset.
     - serious
     - The calcheck bench runs the trim search and the whole channel with the FSM on the same
       mismatch draw, and its row cal_code requires the two codes within one. Sample 1 has about
       5 mV of untrimmed offset; sample 2 has under 1 mV, since no seed below it gives 3 mV at
       every corner.
     - Row cal_code met: the codes are equal on every sample at every corner with the project's
       reltol of 1e-4. At reltol 1e-3 they were 1 to 3 apart and the nominal channel ended at
       code 7 at fast_hot, because gear integration at long steps damps the comparator's
       regeneration (comparator bench, which holds its step at 100 ps). Fixed.
   * - D1
     - Devices after CHout keep their flicker at baseband: the output sources give about 8 uVrms
       each over 0.5 to 300 Hz, which the held estimate around 2.048 kHz does not see.
     - serious
     - Output sources and boosters behind choppers of their own, so that their flicker is chopped;
       a baseband sweep with per-device parts and rows noise_baseband and noise_total.
     - Output sources behind a pmos chopper and boosters ahead of CHout behind an nmos chopper, in
       cells/core.sp. Row noise_baseband (0.5 to 300 Hz, devices after the last chopper): 0.11,
       0.16 and 0.17 uVrms at typ, slow_cold and fast_hot; noise_total at most 2.69 uVrms (noise
       bench, sign-off run before the last changes, 2026-12-23; final figures in the README). Met.
   * - D2
     - No high-pass corner while the choppers run: 10 mV between the electrodes saturates the
       output.
     - serious
     - A DC servo through its own chopper and Chp onto vg.
     - The servo is wired into the channel (cells/servo.sp, CHhp and Chp in cells/zanchop.sp) and
       meets servo_fhp, servo_sign and servo_margin at every corner (servo bench). Row
       eoffset_gain (eoffset bench, +-30 mV, Cint started where it holds the offset): the 40 Hz
       gain moves to 40.98 dB at typ and 43.50 dB at fast_hot, with 117 to 371 mV of output DC
       left (sign-off run of 2026-12-24). Listed with three recorded attempts (eoffset_gain);
       the note on the DC servo.
   * - D3
     - The vg path cannot carry the gate current at slow_cold, so no held operating point.
     - serious
     - A vg path of bounded resistance from one biased element.
     - One pmos element on a gate line held from a replica (cells/pseudores.sp, cells/bias.sp); Rc
       1.07 to 1.45 GOhm over the corners (pseudores bench). Held operating points converge at
       every corner; row vg_bias at most 17.9 mV (fast_hot). Met.
   * - D4
     - The trim spans twice the specified range (1.0 mV step).
     - serious
     - A unit half as large and a fixed unit on fn, so that mid code is an exact zero.
     - trim bench: 0.9 uV at mid code with no mismatch (typ); step 0.37 to 0.57 mV over the
       corners and temperatures. Offset row from the sign-off run in the README. Fixed.
   * - D5
     - Arrays written with m= share one mismatch draw.
     - serious
     - Repeated instances.
     - Every matched array of the core and the trim DAC is repeated as instances. Fixed.
   * - D6
     - The gain has no margin for extraction (39.56 dB at fast_hot).
     - serious
     - Losses itemised and removed; 0.2 dB to each limit.
     - Losses itemised per corner in the note on the gain losses; Cin at 103 units; the gain
       bench fits a settled period. Rows gain and the extracted core's gain in the README's
       results.
   * - D7
     - Runs that stop ("Timestep too small" at iref) or run long.
     - serious
     - Bench clocks as explicit PWL corners and trtol=7; the 32.768 kHz clock stopped after
       98 cycles in the channel and CMRR benches.
     - The stops came from ngspice's periodic PULSE source after the time crossed a power of two;
       the bench clocks are explicit PWL corners now (zanchop/clocks.py, the note on the reference
       line stall). A stop that remains is listed with its run.
   * - D8
     - Held analyses had no valid operating point: no code gives zero, and 1 + Rfb/Rc multiplies
       the offset.
     - serious
     - Exact zero at mid code; Rc and Rfb from one biased element; held benches fail above 10 mV
       of output offset.
     - Exact zero at mid code (D4); Rc and Rfb from one element; the noise and stability benches
       print the held vod and fail above 10 mV (at most 1.1 mV at the three corners, sign-off run
       before the last changes). Met.
   * - D9
     - The held estimate counts the output sources at 2 kHz, so a larger pair alone leaves it
       within 4% of the limit.
     - serious
     - Budget device by device; output sources larger at lower gm/ID.
     - Pair 30u/3u a side; row noise at most 2.69 uVrms (fast_hot), held estimate, every corner.
       Met; per-device table in the note on the two noise domains.
   * - D10
     - The servo's resistors break the baseband budget unless Cint is sized for noise.
     - serious
     - Cint about 5 pF a side near f_hp = 0.1 Hz.
     - Cint 15 pF a side; the servo's pair chopped on CHout's phases. Row servo_noise (servo
       bench, chopped devices counted at 2.048 kHz): 0.79 to 1.28 uVrms against 0.5; the largest
       parts are the input switches' leakage into the TOhm inputs and the strings' last elements,
       not Rint's own noise. Listed with three recorded attempts (servo_noise).
   * - D11
     - Nothing checks the servo's sign or its start from rest.
     - serious
     - Non-inverting integrator with its phase printed; acquisition time on the model.
     - Rows servo_sign and servo_margin on the servo bench, met at every corner (-96.7 to -91.9
       deg, margin 83 to 88 deg; the bench drives the outputs at the core's output common mode).
       Acquisition time on the model: 5.1, 4.7 and 11.3 s at typ, slow_cold and fast_hot (model
       bench, signoff sim, 2026-12-24).
   * - D12
     - The CI budget rested on run times already missed.
     - serious
     - Bench times recorded in core-minutes against 240.
     - Each bench's core-minutes at each corner in the note on simulation time; the clean-clone
       CI run of 52b3d89 took 57 min on 8 cores (the channel's spec 3147 s, its faults' reruns
       234 s), under 60 and over the 30 aimed at; a second, of 5e0afeb, 40 min. Listed (run_time).
   * - D13
     - The output's low peak at slow_cold sits under the NMOS floor.
     - minor
     - Output common mode set above vcm.
     - Output common mode at vdd/2 from the core's own reference (note on the output common mode).
       Fixed.
   * - D14
     - The running response falls faster than the held one (300 Hz 2.86 dB under 40 Hz at typ).
     - serious
     - Boosters ahead of their own chopper; a 300 Hz bench with the choppers running.
     - Band bench and row band_running: -2.02 to -2.60 dB at 300 Hz over the corners (sign-off
       run before the last changes); the running response falls 0.05 to 0.1 dB more than the held
       one (note on the running band edge). Met.
   * - D15
     - The input impedance figure sat at the simulator's tolerances.
     - serious
     - Two methods, charge meters behind 10 kOhm and division across 4 MOhm; the row takes the
       lower.
     - zin bench: two methods, the row on the lower (232 MOhm at typ on the redesigned core,
       zin bench 2026-12-23); the sign-off run's figures in the README. Fixed.
   * - M1
     - The search truncates: it keeps the highest code whose offset does not exceed the
       comparator's threshold, so with +7.5 to +7.75 mV of offset (0.5 mV step) it ends at code 0
       and flags the offset out of range, though code 0 leaves under half a step.
     - minor
     - When the search ends at code 0 the FSM decides once more at code 0 and flags only if it
       still reads too high (ten cycles more, 1.98 ms in all).
     - fsm_bench (cocotb against the model): 8 failed checks before, 0 of 246 after (signoff sim,
       2026-12-24). Fixed.
   * - M2
     - The model's gain taken as the held .ac's at 40 Hz is 1.3 dB under the running channel's:
       with the choppers held, the feedback element sets a low corner near 25 Hz.
     - serious
     - G and FC from a band-pass fit of the held response; the low corner is dropped, the servo's
       corner is the model's high-pass.
     - Row model_gain: 0.21, 0.11 and 0.07 dB at typ, slow_cold and fast_hot (model bench,
       signoff sim, 2026-12-24). Met.
   * - M3
     - The plan's Boost equations with the drawn capacitors and the measured gain give K0 of
       1.002 at typ and a model |Zin| at 50 Hz of 137 to 192 MOhm, where the transistors give 289
       to 430 MOhm.
     - minor
     - None yet: the model's Zin only loads the electrodes (20 kOhm against over 100 MOhm), so
       its gain and THD do not depend on it.
     - Listed (model_zin).
