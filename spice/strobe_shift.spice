* =============================================================================
* strobe_shift.spice    TEST and READY level shifters to VDDD
* =============================================================================

.subckt strobe_shift TEST READY TESTD READYD VDDA VDDD VSS

* -----------------------------------------------------------------------------
* Complements on VDDA
* -----------------------------------------------------------------------------
* Each input and its complement drive nfets only, so no VDDD device ever sees
* a VDDA level on its gate.
XTIN   TESTN  TEST   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, one gate to drive
XTIP   TESTN  TEST   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25 against leakage at ff_hot, off while TEST is high
XRIN   READYN READY  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XTIN
XRIP   READYN READY  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XTIP, off while awake

* -----------------------------------------------------------------------------
* TEST shifter and driver on VDDD
* -----------------------------------------------------------------------------
* TP is low while TEST is high and TQ the other way round. Whichever supply
* is higher, one nfet is fully on in every state, so the latch always holds.
XTKP   TP     TEST   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overturns XTLP with VDDA 1.62 V and VDDD 1.98 V
XTKQ   TQ     TESTN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTKP
XTLP   TP     TQ     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak and long, so the nfets win and the off side leaks little
XTLQ   TQ     TP     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XTLP
XTDP   TESTD  TP     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 15 fF in well under 1 ns; L=0.25 against leakage
XTDN   TESTD  TP     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* -----------------------------------------------------------------------------
* READY shifter and driver on VDDD
* -----------------------------------------------------------------------------
* Asleep READY is low, so XRKQ holds RQ low and READYD low.
XRKP   RP     READY  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTKP
XRKQ   RQ     READYN VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTKP
XRLP   RP     RQ     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XTLP
XRLQ   RQ     RP     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XTLP
XRDP   READYD RP     VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XTDP
XRDN   READYD RP     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends strobe_shift
