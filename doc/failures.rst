=====================
Design failure record
=====================

Each entry gives what failed, its cause and the fix. Figures come from
``signoff sim`` runs of the schematic at the corner named. Those marked as the
core alone come from design benches of the core with its bias cell, which
are not kept in the project; the rest come from the benches in benches/.

1. Systematic trip offset from unequal standing currents
========================================================

The first preamp tripped 4.8 mV above its setting at tt with no mismatch. GT's
tail was one nfet of W=8 and GD's sinks two of W=4, so the standing currents on
GP and GN differed by 0.8 uA through 24 kOhm. Every current sink is now a
repeated copy of the bias cell's NB unit (nfet_01v8 W=2 L=1), and GT, GD and
each input device are built from the same lvt unit. The offset fell to 0.0 mV
and the 1:1 scale held at tt and ss_cold (5, 20 and 50 mV settings trip at
4.9, 19.6 and 49.2 mV on the preamp's balance point).

2. Output stage tripped on absolute levels
==========================================

An nfet follower into a plain NAND switched at a fixed CP voltage (1.1 to
1.4 V), while the comparator's jump sits one pfet Vgs below VDDA, so the stage
fired before the comparator at ff_hot and never released at ss_cold. A
replica follower now supplies the first stage (VR, one follower Vgs below
VDDA), whose pfet is the comparator load's device type and length against an
NB current, so its trip follows the loads. A cross-coupled restorer brings the
VR-level signal back to VDDA.

3. Level restorer too weak at ss_cold
=====================================

With VR only 1.0 V at ss_cold, nfets of W=1 could not overturn the restorer's
pfets, and HIT released 23 mV late. The nfets went to W=2 and the pfets to
L=1.

4. Hysteresis collapsed at high common mode
===========================================

With the comparator pair at L=0.25 the hysteresis at ff_hot (common mode
1.06 V) was a third of that at 0.7 V. Drain-induced threshold shift in the
short pair opposed the load's positive feedback. The pair went to L=1, and the
loads to L=1 for the same reason; the in-channel hysteresis spread across
corners fell from 6:1 to about 2:1.

5. Comparator far too slow with large loads
===========================================

Loads of W=10 L=2 put about 0.5 pF on CP and CN, and the delay at 10 mV
overdrive was 22 ns at tt. The loads were cut to W=4 L=1 and the tail raised
to 60 uA, which brought the delay to about 9.5 ns on the core alone. A
pfet_01v8_lvt second stage on VR (1 V at ss_cold), the preamp followers at
20 uA and the first output stage at 20 uA then took the core to 7.2 ns at tt
and 8.5 ns at ss_cold at the 20 mV setting.

6. Comparator starved at ss_cold
================================

The comparator tail sat at 0.04 to 0.06 V at ss_cold, where OP and ON are
about 0.62 V and the lvt pair needs 0.55 V of Vgs, so the tail ran in triode.
Matched PB units now return 5 uA of GT's and GD's standing current at GP and
GN, which lifts the comparator's common mode, and the tail has a bias of its
own (next entry). A first try at a larger RL was judged on a design bench that
tied the core's PB port to NB, so its figures were void and were not used.

7. Small pulses at the 5 mV setting missed
==========================================

The channel bench lost every 1.25 times pulse at the 5 mV setting at tt,
ss_cold and ss_hot. The comparator sat at its trip for the 30 ns that such a
pulse spends above the threshold, because its tail had only 0.06 V at ss_cold
and ran in triode. The tail now mirrors its own diode of W/L 16 fed from PB,
which holds 60 uA with 0.15 V, RL went to 3.6 kOhm for a gain of 2.4, and the
window was moved so that the rising trip sits near the balance point. Every
pulse of the channel benches then fired at all four corners.

8. Release point under the baseline in mismatch samples
=======================================================

With the trim bench's two pulses after waking at the 5 mV setting, three of
30 samples kept HIT high after the first pulse: their hysteresis, up to
5.0 mV under load mismatch, exceeded their trimmed trip of about 4.6 mV. The
cross-coupled ratio was cut from 1.28 to 1.26 on average, which left one
sample of 30. The rest needs less mismatch in the comparator loads without
slowing CP and CN; see signoff/pending.

9. Vectors lost between analyses in benches
===========================================

ngspice drops a vector with the plot that made it, so a measure taken in one
transient was gone in the next and the delay bench read nothing. Benches now
carry such values as control variables (``set``).

10. Bias line settling counted from the start of the supply ramp
================================================================

The bias cell's start-up figure was 1.13 to 1.26 us because the unit currents
follow VDDA during its own 1 us ramp. The figure now counts from the end of
the ramp, when the supply has arrived; the cell then settles in 0.13 to
0.26 us.

11. Bias temperature loop without headroom
==========================================

A Vsg-over-R loop made of pfet_01v8 needs about 2 V at 5 uA and could not run
at 1.62 V. It now uses pfet_01v8_lvt in its own well.

12. Trim string segments 28 % low
=================================

Segments were sized for two heads, but the kit's res_high_po model has one
(about 221 Ohm at 1.41 um). The step was 5.7 mV instead of 8 mV. Each segment
is now L=2.26.

13. Trim inverter leakage at ff_hot
===================================

Minimum-length pfets in the trim bit buffers leaked 0.22 uA at ff, 85 C. They
now use L=0.25.

14. Mux select glitch
=====================

The first mux (switches of W=60, sharp select edges) threw 50 to 115 mV onto
INP when TEST changed at the baseline, enough to fire HIT at any setting. The
switches were cut to pfet_01v8_lvt W=22 L=0.35 and nfet_01v8_lvt W=4 L=0.15,
each gate got its own RC-slowed line, and the paths switch make-before-break.
The glitch is now under 0.7 mV at every corner.

15. Extracted core far slower than its schematic
================================================

The first drawn core, extracted with capacitance only, took 12.0 ns from the
crossing to HIT at tt and the 20 mV setting, against 6.0 ns for its schematic
without wire loads. The figures in this entry come from ``signoff sim`` runs
of signoff/strobe_core.toml on the extracted core. Removing each group of
extracted capacitors in turn traced about 2 ns each to GP and GN, to CP and
CN and to the output stage's nodes, and 0.5 ns to OP and ON. A capacitance from
GP or GN to any node but DP divides the step that CS passes, and the bench's
input step is six times its 10 mV overdrive, so one percent of CS costs about
six percent of the overdrive. The first floorplan routed each of these nets
over about 100 um, ran GP and GN side by side, and laid XCSP's bottom plate
over tracks of the input side.

Each MIM now lies over its own side's RL and RS, with the input array and the
followers between the two capacitors. GP and GN take opposite ends of every
channel and separate straps, OP and ON reach the comparator pair in one
channel, and the pair's and the loads' drains meet in one channel. The
extracted delay fell to 10.2 ns at tt, 12.6 ns at ss_cold, 12.0 ns at ss_hot
and 8.6 ns at ff_hot, which still misses the 8 ns row. Each bottom plate puts
about 17 fF of its own on GP or GN. With DP on the bottom plate that load
would fall on RL instead, which needs the plate order of XCSP and XCSN
changed in the preamplifier's schematic.

16. Extracted core still far slower after the comparator change
===============================================================

The core redrawn for the clamped comparator, the switched hysteresis current
and the swapped MIM plates took 7.24 ns at tt and the 20 mV setting, and
8.41 ns at ss_cold and the 50 mV setting, against 3.39 ns and 3.85 ns for the
schematic. Removing groups of extracted capacitors from the deck written by
``signoff sim`` traced 2.65 ns at ss_cold to the output stage's nodes, 1.2 ns
to CP and CN, 1.0 ns to DP and DN and 0.5 ns to GP and GN. The output stage
had its pfets and nfets in two rows that faced away from each other, so every
node of its chain crossed both rows on a strap. HA and HB climbed to the
preamplifier on neighbouring straps and had 12 fF between them.

Each row of the output stage now takes its gates from the channel above and
hands its outputs to the channel below. The HA inverter sits beside the
switch it drives, so only HB climbs, and the straps of HB, CP and CN keep
their neighbouring columns free. Channels are sized by their distinct nets,
where a net on both sides used to count twice. Fast nodes take the inner
stripes of multi-finger devices (the input array's drains, the PB returns,
XMAP's drain and the sinks on FA and FO), and XCR moved beside the stages on
VR, which removed VR's strap through the whole core. The extracted delay fell
to 5.55 ns at tt and 6.60 ns at ss_cold and 50 mV, and at 20 mV to 6.47 ns at
ss_cold, 6.87 ns at ss_hot and 4.96 ns at ff_hot.

With every extracted capacitor removed the core takes 3.73 ns at ss_cold and
50 mV, so the remaining difference is wiring. The table below gives each
group's extracted capacitance and the delay saved at ss_cold and 50 mV when
the group is removed alone.

==========================  =============================  ===========
Nets                        Extracted capacitance          Delay saved
==========================  =============================  ===========
CP, CN, KG, KA              21.5, 17.0, 17.1, 15.7 fF      0.91 ns
XH, XL, FB                  6.4, 5.4, 3.3 fF               0.64 ns
FO, FA                      14.7, 8.1 fF                   0.38 ns
HB                          15.3 fF                        0.33 ns
DP, DN                      76, 83 fF                      0.74 ns
GP, GN                      18, 25 fF                      0.27 ns
OP, ON                      29.2, 31.8 fF                  0.17 ns
==========================  =============================  ===========

The figures for DP, DN, GP and GN leave out the 83 and 87 fF that lie across
CS. XH costs about 70 ps for each fF, because only the restorer's weak
pull-up XMLP2 charges it. Most of the wiring on these nets is the metal1
stubs from the pins to their tracks, so the next gain needs shorter rows and
channels around CP, CN, XH and XL. DP and DN carry 34 and 41 fF to the
supplies, which now includes the bottom plates' share.
