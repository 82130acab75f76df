* =============================================================================
* strobe_comparator.spice    clamped comparator on cross-coupled loads
* =============================================================================

.subckt strobe_comparator OP ON NB PB CP CN VDDA VSS

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* CP is the drain of the ON side, so CP goes high when OP rises above ON.
XMCP   CN   OP   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ small, for little load on OP, ON, CP and CN; offset is trimmed with the preamp's
XMCN   CP   ON   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT1  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ six copies of XMCD, 60 uA
XMCT2  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT3  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT4  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT5  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT6  CTAIL CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The tail has its own diode at a high W/L, fed from PB, so that it holds its
* current with about 0.15 V across it at ss_cold, where OP and ON sit near
* 0.75 V. Copies of the NB unit ran in triode there.
XMCB1  CB    PB  VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 PB units, 10 uA
XMCB2  CB    PB  VDDA  VDDA sky130_fd_pr__pfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD   CB    CB  VSS   VSS sky130_fd_pr__nfet_01v8     W=8  L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ W/L of 16 for a low Vdsat

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The cross-coupled devices are only 1.1 times the diodes, enough to
* regenerate and to hold the state until the preamp's switched hysteresis
* current arrives. Most of the hysteresis is set there, because the load ratio
* carries the loads' mismatch into it.
XMLP   CP   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode, small node for speed
XMLN   CN   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXP   CP   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2.4 L=0.5 ad=0.7  as=0.7  pd=5.38 ps=5.38  $ cross-coupled, 1.2 times the diode, holds a hit
XMXN   CN   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ equal to the diode, so the comparator itself adds nothing to the rising trip

* -----------------------------------------------------------------------------
* Swing clamps
* -----------------------------------------------------------------------------
* Unclamped, the idle node rose to VDDA and had to fall 0.65 to 0.85 V before
* the cross-coupled load conducted. The clamps hold it near VDDA less the Vsg of
* XKB1, whose current density is about 1/25 of the loads' at balance, so the
* idle side's loads sit just below conduction. Each clamp hands the held
* device's surplus to the other node, so it costs no supply current.
XKB1   KA   KA   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=10  L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sets the idle level, 0.25 uA per square at 5 uA
XKB2   KG   KG   KA    VDDA sky130_fd_pr__pfet_01v8_lvt W=14  L=0.4 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ replica of the clamps at a tenth of their density, body as theirs
XKBS   KG   NB   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2   L=1   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one NB unit, 5 uA
XKP    CP   KG   CN    VDDA sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.38 ps=3.38    $ small, adds little to CP and CN
XKN    CN   KG   CP    VDDA sky130_fd_pr__pfet_01v8_lvt W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.38 ps=3.38

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
CWCP   CP   VSS 10f   $ estimated wire load
CWCN   CN   VSS 10f   $ estimated wire load

.ends strobe_comparator
