=============
Design review
=============

Before any circuit was designed, concrete failing cases were worked through
the plan from the specification alone: headroom, range, start-up and mode
changes at the worst corner, and the budgets. A second pass by reading added
the cases S1 to S5. The findings that held are listed in the table below,
each with its fix and the row or bench that covers it. Rows named here are in
signoff/strobe.limits.toml or, where marked as own rows, in
signoff/strobe.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A low-pass on the shift currents made of a resistor and a capacitor to
       ground divides the fast gain to 0.87 of the DC gain, so a 1.25 times
       pulse barely reaches the trip and slow-ramp benches cannot see it.
     - serious
     - RS bypassed by CS is the only filter; nothing hangs from GP or GN to a
       supply.
     - Own row gain_flatness (noise bench, every corner, IN to OP-ON within
       2 % from 10 kHz to 5 MHz); 1.25 times pulses at 5, 20 and 50 mV in the
       channel benches; delay at 5, 20 and 50 mV.
   * - R2
     - HIT released with the enable fires while the shift currents and the
       trim voltage are still rising.
     - serious
     - Wake timer raises READY about 0.7 us after EN; HIT is held low until
       READY; VMID gets the same filter as VDAC.
     - Channel benches wake at 5 and 20 mV with IN at the baseline; trim bench
       wakes every sample at its code (function_mismatch); wake row.
   * - R3
     - At the 5 mV setting the release point reaches the baseline when hot,
       because hysteresis grows with temperature and a PTAT string current
       over-corrects the trim.
     - serious
     - Hysteresis aimed at 2.6 mV; string current from a temperature-flat
       reference.
     - 5 mV pulses 1 us apart in the channel benches at every corner; own rows
       release_margin and trim_step_flat.
   * - R4
     - The output follower's levels follow VDDA less a pfet Vgs, so an
       inverter on VDDD cannot switch on them at every corner.
     - major
     - The follower drives stages on VDDA whose trip tracks the comparator's
       loads; only the last inverter is on VDDD.
     - Channel benches at every corner. The run with VDDA and VDDD at opposite
       ends is not built yet (signoff/pending).
   * - R5
     - Follower body effect starves the comparator tail at ss_cold.
     - major
     - Followers in isolated p-wells with the body on the source.
     - Delay and hysteresis at 50 mV at ss_cold. The operating-point bench is
       not built yet (signoff/pending).
   * - R6
     - With RS one unit short every row passes, yet a trimmed part set to
       50 mV trips 3.75 mV low.
     - major
     - The trim bench holds the code found at 20 mV and reports the worst
       error at 5, 20 and 50 mV; every bench that finds a trip prints its
       untrimmed error.
     - trim_error; trip_error_mv printed by the delay and hysteresis benches.
   * - R7
     - The noise budget used 2/3 for the kit's channel-noise factor and left
       out the trim path.
     - major
     - Input pair at 80 uA, GD at an eighth of GT.
     - noise row at every corner.
   * - R8
     - Compression at 50 mV and load mismatch push the hysteresis past its
       ceiling.
     - major
     - Hysteresis aimed at 2.6 mV at tt.
     - hysteresis at 5, 20 and 50 mV; hysteresis_mismatch over 30 samples.
   * - R9
     - The noise bench leaves out the comparator.
     - minor
     - The comparator's share is estimated from its pair's thermal noise and
       added.
     - noise bench prints preamp_uv, comparator_uv and noise_uv.
   * - S1
     - A trimmed sample whose hysteresis exceeds its trip point releases below
       the baseline; the first hit then holds HIT high and later hits are
       lost, while every row passes.
     - serious
     - After the wake check each trimmed sample gets two pulses at twice the
       5 mV setting; a missing HIT or HIT high at the baseline counts as a
       false hit.
     - trim bench (false_hits, wake_extra, pulse_missing), function_mismatch.
   * - S2
     - The trim string fed from the constant-gm core moves its step about
       35 % over temperature.
     - major
     - The bias cell has a separate line PR from a temperature-flat reference
       (PTAT plus Vsg-over-R currents), filtered and powered down, for the
       DAC alone.
     - Own row trim_step_flat (bias_temp bench).
   * - S3
     - The wake row can pass while READY is late, or while an end trim code
       is still settling.
     - major
     - wake_us is the later of READY and the threshold staying within 1 mV,
       worst of codes 0, 32 and 63.
     - wake row.
   * - S4
     - A tester scanning codes upward at 20 mV finds a false 50 % point where
       the release point is under the baseline.
     - major
     - The scan starts at code 63 and moves down, stopping at the first code
       that reaches half count.
     - Not built yet: the counter and its bench (signoff/pending).
   * - S5
     - No run drives the counter from the transistor-level HIT, so a wrong
       TEST connection at the top level escapes.
     - major
     - The channel benches' test-mode sequence will include the synthesised
       counter netlist.
     - Not built yet (signoff/pending).

Review of the landed channel
============================

The first channel was then measured on its schematic at ss_cold (50 mV
setting), tt (20 mV) and ff_hot (5 mV), with inner nodes and operating
points. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_cold and 50 mV the delay is 9.03 ns, 5.4 ns of it in the
       comparator, whose idle node sits 16 mV under VDDA and must fall about
       0.65 V before its loads conduct.
     - serious
     - Replica-biased swing clamps on CP and CN; comparator pair and loads
       cut to a quarter of their area (doc/failures.rst, entry 17).
     - delay row at 5, 20 and 50 mV at every corner; core_delay in
       signoff/strobe_core.toml on the extracted core.
   * - D2
     - At 50 mV the preamp's gain at the trip is 2.30 against 2.84 at the
       baseline, so the comparator sees 21.5 mV instead of 27.7 mV of
       overdrive.
     - major
     - No circuit change. The pair sits in weak inversion, where the
       compression follows from its tanh law, and GT compresses alike, so the
       threshold stays on the setting. Degeneration would cost gain and
       noise. The overdrive lost is covered by the comparator repair of D1.
     - delay row at 50 mV; trim_error (errors at 5, 20 and 50 mV).
   * - D3
     - At ss_cold and 50 mV the comparator tail has 46 mV over Vdsat and
       delivers 44 of 52 uA.
     - major
     - All of GT's and GD's standing current returned at GP and GN through a
       low-Vdsat pfet mirror, lifting OP and ON by about 0.12 V (entry 23).
     - Operating-point record (doc/records.rst).
   * - D4
     - Asleep, FA floats at 0.44 V and XMLN2 half conducts: 1.55 of the 1.88
       uA of sleep current at ff_hot, 85 C.
     - serious
     - Every node of the output stage held at a rail in sleep; leaky pfets
       at L of at least 0.25 um.
     - sleep_current at every corner at 85 C.
   * - D5
     - With VDDA at 1.62 V and VDDD at 1.98 V at ff_hot, VDDD draws 6.2 uA
       with HIT low, because HB's high level is VDDA.
     - serious
     - HIT reaches VDDD through a cross-coupled level shifter.
     - Own rows for sleep current with the supplies at opposite ends, both
       ways; supply record (doc/records.rst).
   * - D6
     - The hysteresis at ff_hot is 2.09 mV, and with load mismatch one
       trimmed sample's release point at 5 mV falls under the baseline.
     - serious
     - Hysteresis set by a steered current in the preamp, IH/gin, which
       follows kT/q and not process or load mismatch (entry 19).
     - hysteresis, hysteresis_mismatch, function_mismatch; own row
       release_trimmed (trim.release_mv, 30 samples, at least 1 mV).
   * - D7
     - The bias cell's two self-biased loops have no stability figure.
     - major
     - Bench bias_loops: overshoot and settling of the unit currents after
       enable and after a 100 mV supply step (entry 16).
     - Own rows bias_core_overshoot, bias_core_settling,
       bias_ctat_overshoot, bias_ctat_settling at every corner.

Review of the changed comparator and output stage
=================================================

The comparator and output-stage changes were reviewed before they were
built, from the specification and the changed plan alone, in two rounds.
The first plan clamped the comparator with plain diodes and kept the
hysteresis in the load ratio; the second set the hysteresis in the preamp.
Reviewers worked single devices and small sub-circuits from the kit's
models. The findings that held are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Diode clamps between CP and CN still conduct at the trip at ff_hot,
       so the hysteresis falls from 5.46 to 2.38 mV at the comparator's
       input (0.85 mV at the channel's input).
     - serious
     - Clamps gated from a replica line at a tenth of their density
       (entry 18).
     - hysteresis at every corner.
   * - F2
     - With the hysteresis in the load ratio, no sizing meets both 2 mV at
       ff_hot and a release point 1 mV above the baseline in every trimmed
       sample at tt, because the lvt loads' mismatch sets the spread.
     - serious
     - Hysteresis from a steered current in the preamp.
     - hysteresis_mismatch; own row release_trimmed.
   * - F3
     - With clamps, CP on a hit sits 0.39 V under VDDA at ff_hot, close to
       the first output stage's trip.
     - major
     - The output stage's trip set at about 1 uA per square of its pfet,
       between the clamped level and the idle level.
     - channel bench at every corner; operating-point record.
   * - F4
     - Raising the comparator's common mode by more than 50 mV starves the
       PB units at the shift nodes at ss_cold.
     - minor
     - The return uses its own low-Vdsat mirror, not PB units.
     - trim_monotonic at every corner.
   * - G1
     - A hysteresis device of W=2 L=2 gives 0.7 of an NB unit, not 0.5, so
       6 of 30 samples would release under the baseline.
     - serious
     - IH built from series stacks of the NB unit (entry 20).
     - hysteresis_mismatch; release_trimmed.
   * - G2
     - At half a unit, the worst trimmed release point at tt is 0.71 mV.
     - major
     - IH set by simulation with the comparator's own hysteresis counted.
     - release_trimmed.
   * - G3
     - A wider tail on the NB line only scales its current and breaks the
       power limit.
     - serious
     - Not built: the tail keeps its own diode, and the common mode was
       raised instead (D3).
     - power row; operating-point record.
   * - G4
     - A restorer with pull-ups 6 times wider stops flipping at ss_cold.
     - serious
     - Contention-free restorer: series pfets gated by FA and FB cut each
       pull-up while its side's nfet pulls down (doc/failures.rst, entry 28).
     - delay and channel benches at every corner.
   * - G5
     - The comparator's own hysteresis is 0.37 to 0.74 mV input-referred,
       not about 1 mV.
     - minor
     - Counted in the IH sizing.
     - hysteresis at every corner.

Review of the undershoot catch
==============================

The undershoot catch (doc/failures.rst, entry 34) was reviewed after it was
built on the schematic, from the specification, the plan and a description
of the change. The reviewer ran the schematic at the four corners on a copy
of the project. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - IN at 0 V for 20 to 40 ns, or 150 mV under the baseline for 40 ns,
       fires HIT 5 to 8 ns after the return at every corner, because the
       deep detector's mirror held UK up for about 40 ns.
     - serious
     - Mirrors of W=0.5 L=0.5, which left holds of 20 and 40 ns at 0 V
       firing on the extracted core at tt, then the deep detector's tail
       halved from four NB units in series to two, about 2.4 uA, so UK
       falls twice as fast. On the extracted core no hold then fires at tt,
       ss_cold, ss_hot and ff_hot.
     - Own row undershoot_short, met.
   * - U2
     - The deep trip is 62 to 88 mV under the baseline, not 50 to 75 mV, so
       at ss_hot an undershoot of 75 mV leaves the 5 mV threshold about
       5 mV low, and a channel trimmed to 3.5 mV fires.
     - major
     - Not repaired. A trip flat over temperature, or a catch in proportion
       to the missing current, is needed.
     - Not covered by a row yet.
   * - U3
     - IN at 0 V while the channel wakes, returned within about 50 ns after
       READY, fires HIT, because both catches are held off until READY.
     - major
     - The hold until READY was removed (its READY strap also slowed the
       extracted wake to 1.01 us at ss_cold). The bench undershoot_wake now
       wakes the channel five times with IN at 0 V and returns IN 0.65 to
       1.10 us after EN, on both sides of READY (0.71 to 0.90 us after EN),
       each return followed by a pulse of twice the setting. On the extracted
       core it gave no missing or extra hit at tt, ss_cold, ss_hot and ff_hot
       (``signoff sim ... undershoot_wake --corner C``, with the deep
       detector's tail of four NB units in series and again with two).
     - Own row undershoot_wake, met.
   * - U4
     - IN held at VDDA leaves the threshold about 10 mV high for 100 to
       160 ns, so a small pulse in that time is missed.
     - minor
     - Not repaired. The time is printed by the undershoot bench.
     - Stretch row overload_recovery.
