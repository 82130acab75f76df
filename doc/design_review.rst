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
