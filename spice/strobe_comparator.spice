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
* The cross-coupled devices are 1.0 (XMXN) and 1.2 (XMXP) times the diodes,
* enough to regenerate and to hold the state until the preamp's switched
* hysteresis current arrives, while the rising trip stays on the balance
* point. Each load is two fingers, as drawn. Fingers of 1.1 and 1.32 um lie
* in one model bin, so the drawn ratio is the schematic's; at 1.0 um the
* diodes fell into the next bin and the ratio moved.
XMLPa  CP   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ diode, small node for speed
XMLPb  CP   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMLNa  CN   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMLNb  CN   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMXPa  CP   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.32 L=0.5 ad=0.38 as=0.38 pd=3.22 ps=3.22  $ 1.2 times the diode, holds a hit
XMXPb  CP   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.32 L=0.5 ad=0.38 as=0.38 pd=3.22 ps=3.22
XMXNa  CN   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78  $ equal to the diode, adds nothing to the rising trip
XMXNb  CN   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=1.1  L=0.5 ad=0.32 as=0.32 pd=2.78 ps=2.78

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

.ends strobe_comparator
