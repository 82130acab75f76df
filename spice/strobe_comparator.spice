* =============================================================================
* strobe_comparator.spice    hysteresis comparator on cross-coupled loads
* =============================================================================

.subckt strobe_comparator OP ON NB PB CP CN VDDA VSS

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* CP is the drain of the ON side, so CP goes high when OP rises above ON.
XMCP   CN   OP   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ weak inversion at 30 uA; long, since drain-induced shift eats the hysteresis at high common mode
XMCN   CP   ON   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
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
* The cross-coupled devices are 1.26 times the diodes on average, which sets
* the hysteresis. XMXP is 1.28 times XMXN, which lowers the window by about
* half the hysteresis so that the rising trip sits near the preamp's balance
* point.
* L = 1 keeps the loads' output conductance from eating the feedback.
XMLP   CP   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, small node for speed
XMLN   CN   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, small node for speed
XMXP   CP   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=5.64 L=1 ad=1.64 as=1.64 pd=11.86 ps=11.86 $ cross-coupled
XMXN   CN   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4.4 L=1 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ cross-coupled

.ends strobe_comparator
