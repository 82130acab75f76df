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

15. Bias cell inverter leakage at ff_hot
========================================

XEN2P and XTI2P are off through sleep with their drains at VSS, and at
L=0.15 they leaked 82 and 37 nA at ff, 85 C, most of the bias cell's sleep
current. Both now use L=0.25, widened by half so that each inverter still
trips near 0.8 V at tt. The cell's sleep current at ff_hot fell from 0.131 to
0.012 uA.

16. Bias lines overshot after wake and after supply steps
=========================================================

The bias_loops bench found the PB unit current at 1.75 to 2.05 times its
settled value after EN rose, and NB at 1.2 to 1.7 times. The start-up kick
was released by the filtered NB line, so it held 15 uA on the core until the
1 pF line had charged, and the core ran far above its operating point in the
meantime. The loops themselves did not ring, and at tt both currents fell
back to their settled values without crossing them. XSU3 now watches the core
node, so the kick lets go as soon as the core conducts, and the overshoot is
under 0.03 % at every corner.

A 100 mV step on VDDA in 1 ns moved the PB unit current by 14.6 to 22.7 %.
PB followed only about 80 % of the step because a large share of its
capacitance (wire and gate overlap) goes to ground. XCFP went from W=4 L=3 to
W=12 L=10 (0.75 pF) and XRFP from 105 to 41 kOhm, which keeps the line's time
constant near 40 ns. The largest excursion is now 7.9 % (ss_cold).

Both changes slow the wake. READY rises 0.70 to 0.89 us after EN instead of
0.62 to 0.81 us, the bias start-up figure at its worst corner rose from 0.40
to 0.52 us, and the wake figure at ss_hot from 0.80 to 0.87 us.

17. Comparator slewed its idle node from VDDA
=============================================
At ss_cold and the 50 mV setting the delay was 9.03 ns, 5.4 ns of it in
the comparator. Its idle node sat 16 mV under VDDA and had to fall about
0.65 to 0.85 V before the cross-coupled load conducted, while the held
cross-coupled device kept sourcing current into it. A pair of clamps now
holds the idle node near VDDA less the Vsg of a replica diode at a low
current density, so regeneration starts after a short fall. The pair and
loads were also cut to a quarter of their area (W=8 L=0.5 and W=2 L=0.5),
which the switched hysteresis current allows. The delay at ss_cold and the
50 mV setting fell to 4.8 ns on the schematic.

18. Plain diode clamps between CP and CN removed the hysteresis when hot
========================================================================
A diode-connected pfet_01v8_lvt from each comparator node to the other
held the idle node one threshold above the other node. At ff_hot that
threshold is about 0.3 V and the clamp still conducted at the trip, so the
hysteresis at the 5 mV setting fell from 2.09 to 1.02 mV (ff_hot) and to
0.05 mV with clamps biased from VDDA. The clamps now take their gate from a
replica line KG whose diodes run at a tenth of the clamps' density, so they
are off at the trip.

19. Hysteresis spread with load mismatch and over corners
=========================================================
With the hysteresis set by the comparator's load ratio, 30 trimmed
mismatch samples at tt gave 2.35 to 4.28 mV at the 5 mV setting, and ff_hot
gave 2.09 mV, because the window follows the ratio's mismatch and the loads'
inversion level. No ratio met both the 2 mV floor at ff_hot and a release
point 1 mV above the baseline in every trimmed sample. The hysteresis now
comes from a current IH, two stacks of three NB units, that the output
stage steers into DN during a hit. It lowers the falling trip by IH/gin and
leaves the rising trip where it was. The comparator keeps a load ratio of
1.1 so that it regenerates.

20. A long hysteresis device did not scale its current
======================================================
An IH device of W=2 L=2 on the NB line gave 0.7 of an NB unit, not 0.5,
because the threshold of nfet_01v8 changes with L at these lengths. IH is
built from stacks of the NB unit itself.

21. Output stage fired before the comparator regenerated
========================================================
With the small load ratio the comparator's CP rises a little as the pair
steers, and in one mismatch sample the first output stage (pfet W=9.4,
tripping at about 2 uA per square) fired on that rise. The hysteresis
current then switched in while CP and CN were still level, and HIT gave a
short glitch before its real edge. The stage's pfet was widened to W=20, so
it trips at about 1 uA per square, well inside the clamped swing.

22. Operating point of the hysteresis loop
==========================================
With IH steered by the output stage, the loop from DN through the
comparator and back is bistable, and ngspice's .op failed at ss_cold and
fell back to a transient operating point. The simulator's direct iteration
limit itl1 was raised to 1000 in the sign-off options, which converges at
every corner without the fallback.

23. Comparator tail starved at low common mode
==============================================
With the smaller comparator pair, its gates need about 0.6 V at ss_cold,
and at code 0 with the 50 mV setting both shift nodes sat low, so OP and ON
were near 0.63 V and the tail node at 0.03 V. The starved comparator let CP
drift up until the output stage fired with IN at the baseline, and the
hysteresis current then held HIT high. All of GT's and GD's standing
current is now returned at GP and GN by a wide pfet mirror of low Vdsat
(PB units lost their headroom there and broke the trim's monotonicity),
which lifts OP and ON by about 0.12 V. The tail then sits at 0.09 V at
code 0 and 0.14 V at code 32 (ss_cold, 50 mV, IN at the trip).

24. Trim search on balance points
=================================
The trim search and the trim sweep took each code's threshold from the
input at which OP equals ON, found by two .op points. With the hysteresis
current the channel is bistable near its trip, so an .op could land in
either state, and the trimmed trips at 20 mV spread from 16.4 to 24.0 mV
over 30 samples. Both benches now take each code's rising trip from a short
ramp of 20 mV/us that starts well below the hysteresis band, each ramp
centred one nominal step from its neighbour's trip. A DC sweep was tried
first and was far too slow, because ngspice fell back to gmin stepping at
every point.

25. Bench check of the comparator's state
=========================================
Every deck checked that CP and CN were more than 0.5 V apart before its
stimulus. With the swing clamps the idle difference is 0.2 to 0.5 V by
design, so the check now asks that CN sits at least 0.2 V above CP, which
also checks the sign of the state.

26. VDDD current with split supplies
====================================

With VDDA at 1.62 V and VDDD at 1.98 V at ff_hot, VDDD drew 6.2 uA awake with
HIT low. HB, a VDDA-level signal, drove the pfet of the HIT driver on VDDD,
whose gate was left 0.36 V below its source, so the device was half on. A
cross-coupled level shifter on VDDD now takes HA and HB, which drive nfets
only, and just its own outputs drive VDDD gates. HA and HB are gated by READY,
so asleep the shifter holds HIT low whichever supply is higher. VDDD draws
under 1 nA at rest at ff_hot with the supplies at either end of their range.

27. First stage floating in power-down
======================================

Asleep at ff_hot and 85 C the channel drew 3.56 uA, against a limit of 2 uA.
With NB at VSS both XMAP and its sinks are off, so FA floated near 0.47 V and
held XMLN2 half on, which drew 3.1 uA from VDDA through the restorer's
pull-up, and the FB inverter drew 0.2 uA more. A pfet gated by READY (XMAS)
now holds FA at VDDA while READY is low, which leaves the logic nodes of the
output stage at the rails and the restorer in its idle state. Holding FA at VR
instead leaves the lvt pfet of the FB inverter at zero gate voltage, and that
device then leaked up to 0.86 uA at ff_hot. While NB is up before READY, XMAS
also lifts VR through XMAP, by 60 mV at ss_cold, and VR settles within 20 ns
of READY. Pfets that are off at rest now have L of at least 0.25 um. The
channel draws under 0.2 uA asleep at ff_hot.

28. Output stage slow at ss_hot
===============================

At the 50 mV setting the delay was 9.08 ns at ss_hot and 8.23 ns at ss_cold,
and the output stage took about 4 ns of it from the crossing of CP and CN to
HIT at ss_hot. The first stage (XMAP of W=20) tripped at 1 uA per um, late in
the comparator's step, and CP rises only about 0.07 V/ns near its balance
point, so every 0.1 V of trip level cost about 1 ns. The restorer's nfets,
driven only to VR, had to overturn the cross-coupled pull-ups, so those were
kept weak and the restorer took 0.8 ns. Wider pull-ups stop the restorer
flipping at ss_cold.

XMAP is now W=10, which trips at 2 uA per um. A width of 8 fired before CP
crossed CN at ss_cold, so 10 was kept. Each pull-up of the restorer has a
series pfet gated by its own side's input, which cuts it while that side's
nfet pulls down, and the nfets are lvt. The restorer flips both ways at
ss_cold with FA and FB 150 mV below their normal levels. HA is now the NOR of
XL and the inverse of READY, one gate after the restorer, and the pfet of the
FB inverter was widened to W=4 so that FB rises early in the fall of FA. The
delay at the 50 mV setting is now 6.41 ns at ss_hot and 5.93 ns at ss_cold.

29. Extracted core far slower than its schematic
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

30. Extracted core still far slower after the comparator change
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

31. Hysteresis switch kicked the input on the extracted core
============================================================
On the extracted core at tt and the 5 mV setting the rising trip read
1.7 mV low and the hysteresis fell to 0.84 mV, against 2.57 mV for the
schematic. The comparator's loads were drawn as fingers of 1.0 um, which lies
on an edge between two of the kit's model bins, while the cross-coupled
fingers of 1.2 um lay inside the next bin. Both are now fingers inside one
bin (1.1 and 1.32 um, written so in the schematic too), but the figures did
not move. Removing groups of extracted capacitors from the deck written by
``signoff sim`` then traced the loss to HB. Its track ran beside the INP
track for 8 um, with 0.75 fF between them, so HB's fall at every hit pulled
INP down 1.6 mV through the source impedance just as HIT rose, and the bench
read the trip there. The layout script now keeps INP and VBL at the edges of
a channel and HA and HB in its middle, which leaves 0.05 fF between them. The
extracted hysteresis at tt and the 5 mV setting is 2.32 mV and the rising
trip reads 0.5 mV low.

32. Return mirror divides the slow gain
=======================================

With the wide return mirror of entry 23 the gain from IN to OP - ON rose from
10 kHz to 5 MHz by 4.23 % at tt, 3.93 % at ss_cold, 4.49 % at ss_hot and
4.10 % at ff_hot (noise bench at the 20 mV setting and code 32, runs
base_noise_CORNER), which missed the own row gain_flatness. The gain at
5 MHz was the higher one, so the mirror's capacitance, which can only lower
the fast gain, was not the cause.

RS and CS divide the signal from DP onto GP together with whatever else hangs
on GP, and likewise on the other side. A conductance G there lowers the slow
gain by G x RS and a capacitance C lowers the fast gain by C / CS. At 5 MHz,
1.5 times the corner of RS and CS, about two thirds of the difference shows.
A copy of the noise bench with a zero-volt source in series with each branch
gave the conductances below at tt and 10 kHz. The followers add 4.5 fF and
the wire load 10 fF to each node.

=====  ==============  ===========  ===============
Node   Devices         Conductance  Slow gain lost
=====  ==============  ===========  ===============
GP     XMPP1, XMPP2    1.78 uS      4.4 %
GP     XMTH            1.15 uS      2.9 %
GN     XMPN1, XMPN2    5.04 uS      12.5 %
GN     XMDM            0.19 uS      0.5 %
=====  ==============  ===========  ===============

At the baseline GD leaves no shift current on RS at code 32, so GN sits at DN,
0.14 to 0.18 V under VDDA over the four corners, where the mirror's pfets are
not saturated. Swept alone, a side of two W=16 L=1 units drew 5 to 9 uS at
0.14 V and about 2 uS at 0.2 V, and units of W=100 L=2 still drew 2.6 to
3.8 uS at 0.14 V, so no size of mirror is stiff with that headroom. The
attempts below were made on copies of the noise bench on the schematic and
give the flatness at tt, ss_cold, ss_hot and ff_hot.

==========================================  ===========================  ==========================================
Change                                      Flatness                     Note
==========================================  ===========================  ==========================================
Mirror units W=64 L=4                       3.05, 3.51, 2.33, 2.45 %
Mirror units W=100 L=4                      6.59, 6.88, 5.54, 5.90 %     fast gain now the lower
Mirror units W=64 L=2                       0.67, 0.85, 0.46, 0.56 %     GP rises 1.3 % and GN falls 2.6 % at tt
XMTH cascoded                               3.51, 3.05, 3.62, 3.58 %
XMTH cascoded, mirror units W=8 L=1         6.64, 5.61, 6.89, 6.89 %
As above, 7.5 uA returned                   0.23, 0.23, 0.31, 0.18 %     OP and ON 56 mV lower at ss_cold
As above, followers W=96                    0.56, 0.54, 0.49, 0.60 %     delay 4.58 ns at ss_cold and 50 mV
==========================================  ===========================  ==========================================

The W=64 L=2 mirror met the row only because the two sides erred in opposite
directions, which moves with the setting and the trim code. The last row
(runs f96_noise and f96_delay) is flat, but the delay bench steps IN from
50 mV under the trip to 10 mV over it, so each percent by which the fast gain
exceeds the slow adds 0.6 mV to the 10 mV overdrive. Going from a rise of
3.1 % to a fall of 0.8 % at the 50 mV setting cost 0.43 ns.

The repair gives the mirror headroom and then balances what is left:

- The return was cut from 10 to 8.3 uA a side (five W=6 L=1 units a side
  against three diode units on the one NB unit), so 1.7 uA stays on RS and
  GN sits 0.18 to 0.23 V under VDDA at the baseline.
- The followers went from W=16 to W=48, whose lower Vgs restores OP and ON.
- XMTH and XMTB are cascoded by nfet_01v8 units of W=2 L=0.5 with their gates
  on VDDA, which takes GT's conductance off GP. XMTH keeps 0.2 V above Vdsat
  at ss_cold and code 0.
- The mirror's units are small, so that their capacitance roughly balances
  their remaining conductance. At tt GP keeps 97.5 % of the signal at both
  10 kHz and 5 MHz, and GN 95.2 and 96.1 %.

Units of W=4 and W=8 gave delays of 4.28 and 4.49 ns at ss_cold and 50 mV.
W=4 left 1.6 to 1.8 % at the 5 mV setting and W=8 a gain that falls with
frequency, so W=6 was kept. The figures before and after come from the runs
base_BENCH and fix_BENCH (the tail node from opcore, with IN at the trip).

==============================================  ==========================  ==========================
Figure                                          Before                      After
==============================================  ==========================  ==========================
Flatness at tt, ss_cold, ss_hot, ff_hot         4.23, 3.93, 4.49, 4.10 %    0.45, 0.42, 0.55, 0.39 %
Noise at tt, ss_cold, ss_hot, ff_hot            185, 174, 202, 198 uV       177, 167, 194, 189 uV
Tail at ss_cold and 50 mV, codes 0 and 32       0.095, 0.139 V              0.098, 0.143 V
Delay at ss_cold and 50 mV                      4.15 ns                     4.38 ns
Power at tt                                     589.3 uW                    589.3 uW
==============================================  ==========================  ==========================

The balance rests on the mirror's conductance, which rises as GN nears VDDA
with the trim code. At the 20 mV setting code 48 gives 1.9 to 3.0 % and
code 63 gives 5.3 to 10.6 %, against 9 to 19 % for code 63 before at the 5
and 50 mV settings. Trimmed channels sit within about 10 codes of mid scale.
The extracted core carried 18 and 25 fF on GP and GN (entry 30) against the
schematic's 10 fF, which lowers the fast gain by about 0.5 %, so the
schematic's small rise leaves room for the wiring.

The drawn core must follow the schematic:

==================  ===================================  ====================================
Devices             Before                               After
==================  ===================================  ====================================
Return mirror       XMPD, XMPP1-2, XMPN1-2, W=16 L=1     XMPD1-3, XMPP1-5, XMPN1-5, W=6 L=1
Followers           XMFP, XMFN, W=16 L=0.25              XMFP, XMFN, W=48 L=0.25
GT cascodes         none                                 XMCH, XMCB, nfet_01v8 W=2 L=0.5
==================  ===================================  ====================================

This repair was made on the schematic before the core was drawn with the
wire loads removed, and it is not yet in spice/strobe_preamp.spice or the
layout. The drawn core keeps the wide mirror, and the own row stays missed
(signoff/pending).

33. PB copies drawn as fingers drew more current
================================================
The extracted channel drew 611 uW at tt, against 589 uW for the schematic
and the 600 uW limit. XMCB1 and XMCB2, the two PB units that feed the
comparator's tail diode, were drawn as two fingers of 2 um each, while the
bias cell's PB diode is one finger of 4 um. The narrow fingers fall into
another of the kit's model bins and passed about 20 % more than a unit, which
the tail's six copies multiplied into 12 uA. Both are now drawn as single
fingers of 4 um like the unit, and the extracted channel draws 589 uW at tt.

34. A return from under the baseline fired HIT with no crossing
===============================================================
With IN held 150 mV under the baseline or at 0 V for 1 us and then returned
to the baseline with no pulse, HIT rose 5 to 8 ns after the return and stayed
high for about 110 ns, at the 5 mV setting at tt, ss_cold and ff_hot. While
INP is far low the input side of the pair carries no current and DN rises to
within 20 mV of VDDA. The return pfets on GN then lose their headroom, RS
carries GD's standing current and CS charges to about 60 mV instead of 8 mV.
On the return GN stays about 50 mV low, so ON drops and OP-ON rises by up to
46 mV, which decays through RS and CS in about 50 ns. The drift is present
from about 25 mV of undershoot on, and a DC sweep of IN at tt gave 6 mV at
OP-ON for 25 mV under the baseline and 21 mV for 50 mV.

Three repairs were tried on the schematic at tt before the one that was
kept (undershoot bench, 5 mV setting, runs of the undershoot deck with
--schematic):

==========================================  ============================================
Repair                                      Result
==========================================  ============================================
Equal 30 uA sinks switched onto DN and DP   DN held, but DP falls 0.38 V and GT's and the
by a detector 27 mV under VBL               GP return's output conductance move GP by
                                            14.5 mV, a threshold 5.6 mV low
Switch of about RL/4 between DN and DP,     Threshold within 0.3 mV after every return,
detector 27 mV under VBL                    but the delay at 5 mV was 25.9 ns, because
                                            the step of the delay measurement starts
                                            45 mV under VBL and the closed switch
                                            divides the gain until it opens
The same switch with a 0.3 us wait before   The delay measurement starts from an
it closes                                   operating point 45 mV under VBL, so the
                                            switch is closed at once (10.5 ns)
==========================================  ============================================

The kept repair uses two catches. A detector whose mirror of 1 to 6 puts
its trip n Vt ln 6 under VBL (about 50 to 75 mV over temperature) closes
the switch between DN and DP only for a deep undershoot, below the delay
measurement's start. A second detector, with a mirror of 1 to 2, puts equal
10 uA sinks on DN and DP from about 25 mV under VBL. The sinks are a common
mode, so they leave the gain alone and can stay on through the delay step,
and they hold DN low enough for the shallow range. A first cut held both
off until READY, but the drawn READY strap slowed the extracted wake to
1.01 us at ss_cold, so the hold was removed and the detectors work as soon
as the NB line is up. On the schematic at all four corners the threshold after -50 mV is
2.2 mV low and back within 1 mV in 55 to 75 ns, and after -150 mV and 0 V
it is within 0.8 mV, with no false hit and every pulse detected. The catch
adds 2.4 uA, so analog power at tt went from 589.2 to 593.2 uW. The mirror
case, IN held at VDDA, is not caught: GP's return loses its headroom in the
same way, and the threshold is raised by 8 to 12 mV for 100 to 160 ns after
the return (printed by the undershoot bench as overload_recovery).

A review of the repair then found undershoots of 20 to 80 ns that still
fired HIT, because the deep detector took about 40 ns to close the switch.
Its 1 to 6 mirror of W=1 L=1 pfets held about 50 fF on UA, whose current dies
away as the input side turns off, so the mirror kept pulling UK up. Mirrors
of W=0.5 L=0.5 let go within a few ns. On the schematic at tt no hold of 20
to 100 ns then fired HIT, but on the extracted core holds of 20 and 40 ns at
0 V still do (undershoot_short, listed in signoff/pending). Buffering UK and
VK with two inverters each did not help on the schematic (the 20 ns hold at
0 V still fired) and was not kept. Drawn, the catch raised core_delay at the
20 mV setting at ss_hot from 6.10 to 6.96 ns, about 0.5 ns of it from the
shallow sinks releasing during the delay step, which starts 30 mV under the
baseline at that setting.

A third change for the short holds, after the smaller mirrors and the
buffers, was kept (``signoff sim ... undershoot_short`` on the extracted
core). The deep detector's tail of four NB units in
series carried about 1.2 uA, and UK, with about 40 fF of switch gate and
wire, fell at about 30 mV/ns, so the switch began to conduct 15 to 20 ns
after the undershoot. A tail of two NB units in series, about 2.4 uA, halves
that time. With it no hold of 20 to 100 ns fires HIT on the extracted core at
tt, ss_cold, ss_hot and ff_hot, and the row undershoot still gives no false
hit. It costs 1.2 uA: analog power at tt rose from 594.3 to 596.4 uW.

35. Threshold error after trim at the edge once the catch was drawn
===================================================================

With the undershoot catch drawn, trim_error in CI (30 fixed-seed samples at
tt, extracted core) gave 3.02 mV at sample 28 against the 3 mV limit; before
the catch the same row gave 2.60 mV. The catch added devices, so every
sample drew new mismatch, and the old figure had only been a lucky draw: the
schematic had already given 3.11 mV. The error is largest at the 50 mV
setting. The code is chosen at 20 mV, so the 50 mV trip carries the half
code left at 20 mV plus 30 mV times the mapping's scale error. On the
extracted core the scale from 20 to 50 mV was 0.977 on average with a sigma
of 3.3 % between samples, and the residual at 20 mV reached 0.63 mV.

Trim runs of 30 samples at tt on copies (``signoff sim ... trim --samples
30``) and single schematic runs with one device moved on purpose gave
the contributions. Per mV of voltage offset in GT the 50 mV trip moves -0.20 mV
and per mV in the pair +0.20 mV, because the trim current corrects a
voltage offset exactly only at the setting where it was found. A 5 %
mismatch of the GP return changes nothing at 50 mV: current offsets add to
the trim current and cancel at every setting. GT's tail moves the scale by
1.05 % per %, the pair's tail by -0.95 % per %, RS on the GP side by 0.9 %
per % and RL on one side by -0.36 % per %.

==========================================  ============================================
Attempt (copy of the core)                  Result, 30 samples at tt
==========================================  ============================================
RS units 2.3 % longer (L=6.60)              schematic: worst 2.72 mV and scale 0.987,
                                            but the trimmed release point at 5 mV fell
                                            0.3 mV, and RS shares one resistor array
                                            with RL, so it cannot be drawn longer alone
GT's tail as 8 stacks of two NB units       schematic: the stacks give less current
(4 times the area)                          than four units, scale 0.875, worst 5.53 mV
GT's tail as 9 stacks of two NB units       schematic: scale sigma 2.9 % against 3.2 %,
                                            worst 2.95 mV; the worst sample's error
                                            comes from elsewhere, not worth a row of
                                            18 more devices
Trim string segments of 581 Ohm in place    extracted: residual at 20 mV within 0.45
of 800 (step about 1.2 to 0.9 mV)           mV, release point 1.51 mV, but worst 2.95
                                            mV (the scale error is untouched)
The same with GT's and GD's tails 2 %       extracted: worst 2.50 mV and scale 0.997,
wide (W=2.04)                               but the release point fell to 1.13 mV
==========================================  ============================================

The kept repair is the finer trim string with GT's and GD's tails 1.5 %
wide (W=2.03). GD's sinks grow with GT's tail so that the standing currents
on GP and GN stay equal. On the extracted core at tt it gave a worst error
of 2.06 mV (scale 0.993 from 20 to 50 mV, sigma 3.3 %), a trimmed release
point of at least 1.29 mV and codes 20 to 47. The trim span from mid code
fell with the step, from 35.0 to 26.8 mV at the worst corner (ff_hot,
``signoff sim ... trimsweep --corner ff_hot``, extracted), still over the 20
mV that trim_down and trim_up ask. Halving the catch's deep tail afterwards
(entry 34) removed two devices, so every sample drew new mismatch; the CI
run of 23ea6da then gave a worst error of 1.96 mV, a trimmed release point
of at least 1.45 mV and codes 24 to 43.

36. Yosys and ABC deadlocked inside the sign-off run
=====================================================

In every local CI run the counter's synthesis and the flow's synthesis hung
inside ``signoff run``, with Yosys blocked reading ABC's output and ABC
blocked in select on its input, both at no CPU; run alone, they never hung.
Yosys keeps one stock yosys-abc process for its abc calls and sends each
command with an echoed end marker through a pipe. In a hung pair ABC had
taken in the whole command, and a forced flush of its output streams
released nothing, so the marker was never written. The watchdog's restarts
hung in the same way. Yosys reuses the process only for its stock
executable, so logic/abc_fresh.sh, which only starts yosys-abc, is named as
ABC (``scratchpad -set abc.exe``) in the counter's script and, through
logic/yosys_fresh_abc.sh as the flow's YOSYS_EXE, in the flow's synthesis.
Every abc call then runs a batch ABC of its own. The counter's netlist came
out the same as before.
