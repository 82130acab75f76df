* =============================================================================
* strobe_comparator.spice    hysteresis comparator on cross-coupled loads
* =============================================================================

.subckt strobe_comparator OP ON NB CP CN VDDA VSS

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* CP is the drain of the ON side, so CP goes high when OP rises above ON.
XMCP   CN   OP   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ weak inversion at 30 uA; long, since drain-induced shift eats the hysteresis at high common mode
XMCN   CP   ON   CTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCT1  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58    $ six double units, 60 uA, wide for a low Vdsat at ss_cold
XMCT2  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT3  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT4  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT5  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT6  CTAIL NB  VSS   VSS sky130_fd_pr__nfet_01v8     W=4  L=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The cross-coupled devices are 1.24 times the diodes on average, which sets
* the hysteresis. XMXP is 1.13 times XMXN, which lowers the window by half the
* hysteresis so that the rising trip sits on the preamp's balance point.
* L = 1 keeps the loads' output conductance from eating the feedback.
XMLP   CP   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, small node for speed
XMLN   CN   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode, small node for speed
XMXP   CP   CN   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=5.24 L=1 ad=1.52 as=1.52 pd=11.06 ps=11.06 $ cross-coupled
XMXN   CN   CP   VDDA  VDDA sky130_fd_pr__pfet_01v8_lvt W=4.64 L=1 ad=1.35 as=1.35 pd=9.86 ps=9.86 $ cross-coupled

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
CWCP   CP   VSS 10f   $ estimated wire load
CWCN   CN   VSS 10f   $ estimated wire load

.ends strobe_comparator
