# ninth-strobe

ninth-strobe is the timing discriminator of one channel of a photon-counting
readout chip for silicon strip detectors, designed at transistor level on
SKY130 (sky130A) for a 1.8 V supply. A CR-RC shaper with 30 ns peaking drives
its input on a 1.0 V baseline. The channel fires one CMOS pulse on HIT for
every crossing of a threshold set 5 to 50 mV above the baseline, holds that
threshold after a 6-bit per-channel trim, sleeps between beam spills and wakes
within 1 us.

The threshold is not applied at the input. The threshold transconductor pulls
a current through the shift resistor in front of one source follower of the
preamplifier, and the trim transconductor does the same in front of the
other, so the threshold is a level shift inside the preamplifier that tracks
the input pair over process, supply and temperature. The hysteresis is set
the same way: during a hit the output stage steers a copy of the bias unit
current into the input side's load node, which lowers the falling trip by
that current over the pair's transconductance and leaves the rising trip,
the threshold, where it was.

## Block diagram

```
 IN --+             VTHR  VBL            VDAC  VMID
      [mux]--INP--[preamp: pair, shift network, followers]--OP/ON--[comparator]--CP--[output]--HIT
 TP --+   ^                  ^ NB PB                                      ^ NB READY     VDDD
        TEST          [bias: EN, wake timer] --> NB PB PR READY ENB
                      [DAC: TRIM[5:0], PR, ENB] --> VDAC VMID
```

Each block is one hand-written SPICE subcircuit in `spice/`. The drawn core
(`strobe_core`) holds the preamplifier, comparator and output stage; the top
level is `strobe_channel`. The blocks are listed in the table below.

| Cell | Content |
|------|---------|
| `strobe_mux` | two transmission gates, IN or TP to INP under TEST, with slow make-before-break select lines |
| `strobe_bias` | constant-gm core with start-up and power-down, a temperature-flat reference for the trim string (PR), RC-filtered NB, PB and PR lines, and the wake timer that raises READY |
| `strobe_dac` | 64 res_high_po segments centred on VBL, a binary tap tree, equal RC filters on VDAC and VMID |
| `strobe_preamp` | nfet_01v8_lvt pair on res_high_po loads, shift resistors RS bypassed by CS, threshold transconductor GT, degenerated trim transconductor GD, lvt followers, the standing-current return, the steered hysteresis current and the undershoot catch |
| `strobe_comparator` | nfet_01v8_lvt pair on cross-coupled pfet_01v8_lvt loads, with swing clamps biased from a replica |
| `strobe_output` | nfet follower and its replica, a stage on the replica's supply, a contention-free restorer and READY gate on VDDA giving HA and HB, a level shifter to VDDD and the HIT driver |
| `strobe_shift` | cross-coupled level shifters from VDDA to VDDD for TEST and READY, with VDDD drivers giving TESTD and READYD for the counter |
| `strobe_counter` | a 7-bit saturating hit counter in SystemVerilog (`logic/`), counting in Gray code while TESTD and READYD are high and cleared while TESTD is low, synthesised onto sky130_fd_sc_hd |

## Operating conditions

VDDA and VDDD each lie within 1.62 to 1.98 V, independent of each other. HIT
is valid only while both supplies are in that range. READY is a timer from
EN, so with EN high while the supplies ramp, HIT can pulse once before VDDA
reaches 1.62 V. EN is raised once the supplies are in range, or HIT is
ignored until then.

VBL, the 1.0 V baseline reference, must be driven from 100 Ohm or less, as
in every channel bench. The DAC's tap switches inject their gate charge into
the trim string, whose middle is VBL. Through a higher impedance, or from one
weak reference shared between channels, a trim code change while the channel
is awake can step VBL far enough to fire HIT with no crossing.

## Bias lines

The blocks share three gate lines from `strobe_bias`. One unit of each line
is defined in the table below; every current in the channel is a repeated
copy of a unit.

| Line | Unit device | Unit current at tt | Follows |
|------|-------------|--------------------|---------|
| NB | nfet_01v8 W=2 L=1, source on VSS | 5 uA | constant-gm core |
| PB | pfet_01v8 W=4 L=1, source on VDDA | 5 uA | constant-gm core |
| PR | pfet_01v8 W=4 L=1, source on VDDA | 5 uA | flat over temperature once multiplied by a res_high_po resistance |

## Test mode

With TEST high the mux takes the tester pin TP, and the counter counts HIT
pulses once READY is high. TEST and READY reach the counter on VDDD through
`strobe_shift`. A tester finds a channel's trim code at the 20 mV setting by
scanning from code 63 downward and stopping at the first code whose count
reaches half the pulses sent. An upward scan is not safe: at low codes the
release point can fall under the baseline, HIT then stays high after the
first pulse, and the count reads low, which looks like a threshold above the
pulses.

## Undershoot catch

With IN held far under the baseline the input side of the preamplifier's
pair carries no current, DN rises towards VDDA and the pfets that return the
standing shift currents at GN lose their headroom. CS then charges to a wrong
shift, and the threshold stays low for about 50 ns after the return, which
fired HIT with no crossing (`doc/failures.rst`, entry 34). Two detectors on
INP and VBL guard against it. From about 25 mV under VBL equal 10 uA sinks
pull DN and DP down together, and from 50 to 75 mV under VBL (n Vt ln 6) a
switch of about RL/4 joins DN and DP. The sinks are a common mode and leave
the gain alone. The switch divides the gain while it is closed, so its trip
lies below the start of the delay measurement's step (45 mV under VBL at the
5 mV setting). Both work as soon as the NB line is up and draw 3.6 uA
between them.
The `undershoot` bench holds IN 50 mV and 150 mV under the baseline and at
0 V, then at VDDA, for 1 us each, sends a pulse of twice the setting 20 ns
and 1 us after each return, and prints the time the threshold takes to come
back within 1 mV. IN held at VDDA is not caught, and it leaves the threshold
raised by about 10 mV for 100 to 160 ns. The `undershoot_wake` bench wakes
the channel five times with IN held at 0 V and returns IN 0.65 to 1.10 us
after EN, on both sides of READY, each return followed by a pulse of twice
the setting.

## Results

The table below gives every row that `signoff run signoff/strobe.toml`
measured in the CI run of commit 23ea6da on a clean clone (`.ci/run` with an
empty HOME, 28 min 22 s, SIGNOFF OPEN with gain_flatness the one open row),
with the worst figure, the range over the four corners, settings or samples,
and where the worst lies. The benches simulate the core as Magic extracts it
from `layout/strobe_core.tcl` (capacitance only), with the mux, bias cell, DAC
and shifters as schematics. signoff's own output and `values.csv` call these
figures "schematic"; that label is wrong (see the 'tool:' row in
`signoff/pending`). The model rows (model_delay, walk, pulse_walk, jitter,
scurve_width) come from the error model fitted in the same runs, the counter
rows from Icarus and the flow rows from the OpenROAD flow. The corners are
tt, ss_cold, ss_hot and ff_hot of `signoff/strobe.limits.toml`; rows with
samples ran 30 fixed-seed mismatch samples at tt. Rows marked (own) are the
project's own; (stretch) rows gate nothing. In the same CI run `signoff run
signoff/strobe_core.toml` gave SIGNOFF PASS: no DRC error, an LVS match, the
planted layout slip caught, and core_delay at 20 mV of 5.32 to 6.93 ns
(worst ss_hot). The four planted faults of the specification were caught
(bias slip by delay, DAC tap swap by trim_monotonic, counter wrap by
counter_failures, follower well by LVS).

| Row | Limit | Worst | Range | Where (worst) |
|-----|-------|-------|-------|---------------|
| delay | at most 8 ns | 6.93 ns | 4.86 to 6.93 | ss_hot, 20 mV |
| hysteresis | 2 to 10 mV | 2.37 mV | 2.37 to 3.33 | tt, 5 mV |
| hysteresis_mismatch | 2 to 10 mV | 2.29 mV | 2.29 to 2.51 | tt, 5 mV, 30 samples |
| trim_error | at most 3 mV | 1.96 mV | 0.093 to 1.96 | tt, 30 samples |
| trim_inside | codes 1 to 62 | 24 to 43 | | tt, 30 samples |
| noise | at most 250 uV | 205.6 uV | 177.2 to 205.6 | ss_hot, 20 mV (5 and 50 mV not run) |
| wake | at most 1 us | 0.901 us | 0.713 to 0.901 | ss_hot |
| power | at most 600 uW | 596.4 uW | | tt |
| sleep_current | at most 2 uA | 0.0835 uA | 0.0031 to 0.0835 | ff_hot, 85 C |
| trim_monotonic | at least 0 mV | 0.684 mV | 0.684 to 0.899 | ff_hot |
| trim_down | at least 20 mV | 26.76 mV | 26.76 to 29.51 | ff_hot |
| trim_up | at least 20 mV | 27.43 mV | 27.43 to 32.57 | ff_hot |
| function | 0 errors | 0 | | every corner |
| function_mismatch | 0 false hits | 0 | | tt, 30 samples |
| function_full | 0 errors | 0 | | tt |
| startup | at most 1 us | 0.518 us | 0.428 to 0.518 | ss_hot |
| model_delay | at most 15 % | 0.303 % | 0.00052 to 0.303 | ff_hot |
| counter_failures | 0 | 0 | | Icarus, RTL and synthesised netlist |
| counter_checks | at least 1000 | 7270 | | Icarus |
| counter_reset | 0 unknowns | 0 | | Icarus |
| flow_setup | at least 0 ns | 2.62 ns | | slow corner, 5 % derate |
| flow_hold | at least 0 ns | 0.279 ns | | fast corner, 5 % derate |
| flow_corners | at least 2 | 2 | | slow and fast |
| flow_derate | at least 5 % | 5 % | | |
| flow_period | at most 10 ns | 10 ns | | HIT clock |
| flow_violations | 0 | 0 | | routed |
| core_width | at most 60 um | 56.49 um | | layout |
| offset_sigma (stretch) | none | 4.41 mV | | tt, sigma of 30 samples before trim |
| walk (stretch) | at most 8 ns | 5.51 ns | 4.7 to 5.51 | ss_hot |
| pulse_walk (stretch) | none | 13.19 ns | 12.55 to 13.19 | ss_hot |
| jitter (stretch) | at most 60 ps | 89.46 ps | 77.85 to 89.46 | ss_hot |
| scurve_width (stretch) | none | 0.374 mV | 0.311 to 0.374 | ss_hot |
| core_area (stretch) | none | 13,173 um2 | | layout |
| counter_in_channel (own) | 0 errors | 0 | | tt |
| tester_scan (own) | at most 1 code | 0 codes | | tt |
| gain_flatness (own) | at most 2 % | 4.16 % | 3.65 to 4.16 | ss_hot |
| undershoot (own) | 0 errors | 0 | | every corner |
| undershoot_short (own) | 0 errors | 0 | | every corner |
| undershoot_wake (own) | 0 errors | 0 | | every corner |
| undershoot_recovery (stretch) | none | 67.61 ns | 49.89 to 67.61 | ss_hot |
| overload_recovery (stretch) | none | 156.8 ns | 99.44 to 156.8 | ss_hot |
| release_margin (own) | at least 1 mV | 1.8 mV | 1.8 to 2.46 | ff_hot, 5 mV |
| release_trimmed (own) | at least 1 mV | 1.45 mV | 1.45 to 2.78 | tt, 5 mV, 30 samples |
| mux_glitch (own) | at most 2 mV | 0.701 mV | 0.168 to 0.701 | ff_hot |
| trim_step_flat (own) | at most 10 % | 0.497 % | 0.192 to 0.497 | ff_hot |
| bias_core_overshoot (own) | at most 10 % | 7.91 % | 5.37 to 7.91 | ss_cold |
| bias_core_settling (own) | at most 0.6 us | 0.512 us | 0.434 to 0.512 | ss_hot |
| bias_ctat_overshoot (own) | at most 10 % | 6.43 % | 5.26 to 6.43 | ss_cold |
| bias_ctat_settling (own) | at most 0.6 us | 0.522 us | 0.418 to 0.522 | ss_hot |
| sleep_split_vdda_low (own) | at most 2 uA | 0.0749 uA |  | ff_hot vdd=1.62 vddd=1.98 |
| sleep_split_vddd_low (own) | at most 2 uA | 0.0835 uA |  | ff_hot vdd=1.98 vddd=1.62 |
| vddd_idle (own) | at most 0.01 uA | 0.00038 uA | 0.00027 to 0.00038 | ff_hot vdd=1.98 vddd=1.98 |
| shift_delay (own) | at most 20 ns | 1.01 ns | 0.442 to 1.01 | ss_cold |
| shift_high (own) | at most 10 % | 0 % | | every corner |
| shift_low (own) | at most 10 % | 9.3e-06 % | 7.6e-07 to 9.3e-06 | ss_cold |
| shift_vddd_static (own) | at most 0.01 uA | 0.00013 uA | 9.8e-05 to 0.00013 | ff_hot vdd=1.98 vddd=1.98 |
| shift_vdda_static (own) | at most 0.01 uA | 4.2e-05 uA | 3.2e-05 to 4.2e-05 | ff_hot vdd=1.62 vddd=1.98 |

The table of fd211b3 follows.

The table below gives the worst figure of each row, with the range over the
four corners, settings or samples in brackets, from two runs of commit
fd211b3. The extracted column comes from the whole `signoff run
signoff/strobe.toml` of a CI run on a clean clone, whose benches simulate the
core as Magic extracts it from `layout/strobe_core.tcl` (capacitance only,
with the mux, bias cell and DAC as schematics); the CI run of 531bb54, with
the same circuits and layout, gave the same figures. The schematic column
comes from `signoff sim signoff/strobe.toml` of the same benches with
`--schematic`, where the core is `spice/strobe_core.spice` without wire
loads. The corners are tt, ss_cold, ss_hot and ff_hot of
`signoff/strobe.limits.toml`, and rows with samples ran 30 fixed-seed
mismatch samples at tt. Note that signoff's own tables call every figure of
this configuration "on the schematic", because the configuration is of kind
models, although its core is the extracted one.

| Row | Limit | Schematic | Extracted | Where, extracted | Status, extracted |
|-----|-------|-----------|-----------|------------------|-------------------|
| delay | at most 8 ns | 3.59 ns (2.54 to 3.59) | 6.54 ns (4.31 to 6.54) | ss_hot, 50 mV | met, 18 % margin |
| hysteresis | 2 to 10 mV | 2.47 mV (2.47 to 3.49) | 2.32 mV (2.32 to 3.32) | tt, 5 mV | met, 0.32 mV over the floor |
| hysteresis_mismatch | 2 to 10 mV | 2.38 mV (2.38 to 2.74) | 2.16 mV (2.16 to 2.66) | tt, 5 mV, sample 18 | met |
| trim_error | at most 3 mV | 3.11 mV (0.18 to 3.11), missed | 2.60 mV (0.22 to 2.60) | tt, sample 15 | met |
| trim_inside | codes 1 to 62 | 23 to 41 | 24 to 44 | tt | met |
| offset_sigma (stretch) | none | 5.76 mV | 6.41 mV | tt | printed |
| noise | at most 250 uV | 202 uV (174 to 202) | 205 uV (176 to 205) | ss_hot, 20 mV (5 and 50 mV not run) | met |
| wake | at most 1 us | 0.878 us (0.700 to 0.878) | 0.889 us (0.706 to 0.889) | ss_hot | met |
| power | at most 600 uW | 589.2 uW | 589.2 uW | tt | met |
| sleep_current | at most 2 uA | 0.065 uA (0.003 to 0.065) | 0.083 uA (0.003 to 0.083) | ff_hot, 85 C | met |
| function | 0 errors | 0 | 0 | every corner | met |
| function_full | 0 errors | 0 | 0 | tt | met |
| function_mismatch | 0 false hits | 0 | 0 | tt, 30 samples | met |
| release_margin (own) | at least 1 mV | 1.72 mV (1.72 to 2.56) | 1.60 mV (1.60 to 2.29) | ff_hot, 5 mV | met |
| release_trimmed (own) | at least 1 mV | 1.81 mV (1.81 to 3.29) | 1.72 mV (1.72 to 3.38) | tt, sample 30 | met |
| trim_monotonic | step at least 0 | 1.07 mV (1.07 to 1.17) | 0.91 mV (0.91 to 1.17) | ff_hot | met |
| trim_down | at least 20 mV | 35.0 mV (35.0 to 38.5) | 35.3 mV (35.3 to 38.6) | ff_hot | met |
| trim_up | at least 20 mV | 36.7 mV (36.7 to 45.0) | 36.6 mV (36.6 to 45.1) | ff_hot | met |
| startup | at most 1 us | 0.52 us (0.43 to 0.52) | 0.52 us (0.43 to 0.52) | ss_hot | met |
| gain_flatness (own) | at most 2 % | 4.80 % (4.23 to 4.80) | 4.68 % (4.16 to 4.68) | ss_hot | missed, see signoff/pending |
| core_width | at most 60 um | not drawn | 56.49 um | layout | met |

The schematic's trim_error misses by 0.11 mV in one sample. The binding row
is the extracted one, which is met. The rows that run on the bias cell, mux
and DAC alone give the same figures in both columns: bias-loop overshoot 5.3
to 7.9 % and settling 0.42 to 0.52 us, mux glitch 0.17 to 0.70 mV and trim
step flatness 0.19 to 0.50 %. With the supplies at opposite ends at ff_hot
and 85 C the sleep current is 0.075 uA (VDDA low) and 0.083 uA (VDDD low) on
the extracted core, and the VDDD idle current is at most 0.00016 uA. The
drawn core's area is 12,046 um2. `signoff run signoff/strobe_core.toml` in
the same CI run gave SIGNOFF PASS, with no DRC error, an LVS match, the
planted layout slip caught, and core_delay at 20 mV of 4.96 (tt), 5.62
(ss_cold), 6.10 (ss_hot) and 4.48 ns (ff_hot). The model's rows come from
`benches/model.py` and are not in this table. The counter and flow rows
were not built at that commit.

Rows not yet met, and parts not yet built, are listed with their figures in
`signoff/pending`, which CI prints. While any row stands there the verdict is
at best SIGNOFF OPEN, and the channel is not signed off.

## Layout

The core is drawn by one Magic script, `layout/strobe_core.tcl`, from the
kit's device generators. `make layout` runs it and writes
`build/gds/strobe_core.gds`, which CI builds and which is never committed, and
`make plot` renders `doc/strobe_core_layout.png` from it. The script needs
Magic 8.3, and the plot a Python with the klayout module (`PYTHON_EXE`).

Devices are placed in rows from the bottom up: the output stage above a 10 um
band kept free for its level shifter and sleep pull-up, then the comparator,
then the preamplifier. Each row of the output stage takes its gates from the
channel above it and hands its outputs to the channel below, so every stage
meets the next in one channel and only the restorer's latch nodes cross a
row. XCR lies beside the stages that run on VR.

The comparator's loads are split in halves and mirrored about the swing
clamps at the centre of their row, with the clamp bias at the row's ends, and
the pair lies above them as an ABBA array. The input pair, GT and GD form one
common-centroid array of the lvt unit with dummies, in two rows on either
side of the followers, which sit in their own p-wells over deep n-well. The
hysteresis switches and the inverter that makes HA share a row with the input
side's drains, and HB climbs to them on a strap whose neighbouring columns
are kept free. Every res_high_po segment of the preamplifier is the RL unit,
and XCSP and XCSN lie over their own side's RL and RS, with the bottom plate
on DP and DN. The undershoot switch XUSW and the sinks XVSN and XVSP follow
the array's upper row, beside the straps of DN and DP, and the sense pairs,
tails and mirrors of the undershoot catch take a row of their own above it.
READY climbs to that row on a strap at the right edge, clear of the
comparator's CP and CN tracks.

A fast node takes the inner stripes of a multi-finger device, and repeated
sink units on a fast node are drawn as the fingers of one device. The tail
stacks of the undershoot catch are drawn as the fingers of one device each,
wired at their end stripes only, so that their inner nodes take no tracks.
The comparator and the output stage are tables of one line a device, so a
device is added or resized by editing its row.

The size of the drawn core is given below, from `make layout` of this
version.

| Figure | Value |
|--------|-------|
| Width | 56.55 um |
| Height | 233.16 um |
| Area | 13,185 um2 |

Every channel bench simulates the core as Magic extracts it from this
layout, with capacitance only, while the mux, the bias cell and the DAC stay
schematics with estimated wire loads between the blocks.
`signoff/strobe_core.toml` signs the core off alone: DRC of the kit's decks,
LVS against `spice/strobe_core.spice`, the extracted core's delay at the 20 mV
setting, and a planted layout slip (a follower's p-well tied to VSS in place
of its source, `tests/faults/follower_well_on_vss.patch`) that LVS must
catch. Each device's finger width in the layout is written in the schematic
too where a model bin could part a ratio (`doc/failures.rst`, entries 31 and
33).

## Required tools

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| SKY130 kit under `$PDK_ROOT` | device models and the standard cell that loads HIT |
| Magic 8.3 | draws the core from `layout/strobe_core.tcl` |
| Icarus Verilog 13 | the counter's benches and reset test |
| Yosys with read_slang | synthesis of the counter, for ngspice and for the flow |
| OpenROAD and its flow under `$FLOW_HOME`, KLayout | the counter's place and route at the slow and fast corners |
| Python 3 with pytest | command benches, measurement code and its tests |
| GNU make | the two commands below |

## Commands

The main job runs the whole channel at typical and prints its figures:

    make channel

The test job builds the generated bench inputs, runs the tests, then
`signoff run` on each configuration in `signoff/`, and prints the pending
list; CI runs it through `.ci/run`:

    make test

The records outside CI (operating points, split supplies, trim over
temperature and corner crossings) run one after another and are written into
`doc/records.rst`:

    make records

## Files

| Folder | Content |
|--------|---------|
| `spice/` | one block a file |
| `benches/` | ngspice decks, command benches and their measurement code |
| `logic/` | the hit counter in SystemVerilog, its Icarus benches, its OpenROAD flow and the generator of its SPICE netlist |
| `model/` | the error model of walk, jitter and S-curve, fitted to the model bench's runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `records/` | the records' configuration, with its extra corners and trim rows over temperature |
| `tests/` | tests of the measurement code, own cases and planted faults |
| `doc/` | design review, design failure records and the corner records |
