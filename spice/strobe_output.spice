* =============================================================================
* strobe_output.spice    follower, level restorer and VDDD driver
* =============================================================================

.subckt strobe_output CP NB READY HIT HA HB VDDA VDDD VSS

* -----------------------------------------------------------------------------
* Follower and its replica
* -----------------------------------------------------------------------------
* Both sit in isolated p-wells with the body on the source. The replica puts
* the first inverter's supply VR one follower Vgs below VDDA, so the shift
* cancels and the trip on CP is VDDA less a pfet threshold, which is how the
* comparator's own levels move over corners and supply.
XMF    VDDA CP   FO   FO   sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion at 10 uA
XMFS1  FO   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2 L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2 NB units, 10 uA
XMFS2  FO   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2 L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR    VDDA VDDA VR   VR   sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of XMF
XMRS1  VR   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2 L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2 NB units, 10 uA
XMRS2  VR   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2 L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR    VR   VSS  sky130_fd_pr__cap_mim_m3_1 W=8 L=8                                                $ about 0.15 pF, holds VR while the inverters switch

* -----------------------------------------------------------------------------
* Stages on VR
* -----------------------------------------------------------------------------
* The first stage is a comparator load's device type and length against four
* NB units, so its trip follows the loads. At 2 uA per um it trips early in
* the step that CP takes when the comparator flips, which is slow near the
* balance point, so each 0.1 V of CP that the trip moves up costs about 1 ns.
XMAP   FA   FO   VR   VR   sky130_fd_pr__pfet_01v8_lvt W=20   L=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ trips at 1 uA per um, inside the clamped step of CP
XMAN1  FA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 4 NB units, 20 uA
XMAN2  FA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMAN3  FA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMAN4  FA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XMBP   FB   FA   VR   VR   sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ lvt and wide, so FB rises early in the fall of FA
XMBN   FB   FA   VSS  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, so FB rises early

* Asleep FA is held at VDDA, above VR, so that XMBP is cut off. Held at VR,
* XMBP would sit at zero gate voltage and leak most of a microampere at ff_hot.
XMAS   FA   READY VDDA VDDA sky130_fd_pr__pfet_01v8    W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ holds the sinks' 20 uA until READY

* -----------------------------------------------------------------------------
* Level restorer to VDDA
* -----------------------------------------------------------------------------
* FB is high on a hit, so XL falls and XH goes to VDDA. Each pull-up has a
* series device gated by its own side's input, which cuts it while that side's
* nfet pulls down, so the nfets do not fight the cross-coupled pair. FA and FB
* reach only VR, so the cut is partial and the cross-coupled device blocks the
* static path.
XMLN1  XL   FB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ lvt: FB reaches only VR, 1 V at ss_cold
XMLN2  XH   FA   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ lvt: still releases with FA 150 mV low at ss_cold
XMLS1  LS1  FB   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ cut while FB is high
XMLS2  LS2  FA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ cut while FA is high
XMLP1  XL   XH   LS1  VDDA sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ off at rest, so long
XMLP2  XH   XL   LS2  VDDA sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ as XMLP1

* -----------------------------------------------------------------------------
* Gate with READY
* -----------------------------------------------------------------------------
* HA is the NOR of XL and not READY, one gate after the restorer.
XMRP   RB   READY VDDA VDDA sky130_fd_pr__pfet_01v8    W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ off while awake, so long
XMRN   RB   READY VSS  VSS  sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, READY is slow
XMGP1  GX   RB    VDDA VDDA sky130_fd_pr__pfet_01v8    W=4    L=0.25 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ off while asleep, so long and wide
XMGP2  HA   XL    GX   VDDA sky130_fd_pr__pfet_01v8    W=3    L=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ HA rises in 0.1 ns at ss_hot
XMGN1  HA   XL    VSS  VSS  sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, HA falls only on release
XMGN2  HA   RB    VSS  VSS  sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, HA falls only on release
XHBP   HB   HA    VDDA VDDA sky130_fd_pr__pfet_01v8    W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26   $ twice the nfet
XHBN   HB   HA    VSS  VSS  sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, HB is off the HIT path

* -----------------------------------------------------------------------------
* Level shifter and driver on VDDD
* -----------------------------------------------------------------------------
* HA and HB are VDDA logic, already gated by READY, and drive nfets only.
* Asleep XMKB holds SB low, so HIT is low whichever supply is higher.
XMKA   SA   HA   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58   $ overturns XMKPA with VDDA 1.62 V and VDDD 1.98 V
XMKB   SB   HB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ overturns XMKPB; SB falls only on release
XMKPA  SA   SB   VDDD VDDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ weak, so the nfets win
XMKPB  SB   SA   VDDD VDDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ as XMKPA
XMDP   HIT  SA   VDDD VDDD sky130_fd_pr__pfet_01v8     W=6    L=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 20 fF and an inverter in 0.1 ns; long for leakage at ff_hot
XMDN   HIT  SA   VSS  VSS  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ HIT falls only on release

.ends strobe_output
