* =============================================================================
* strobe_preamp.spice    resistor-loaded preamplifier with threshold level shift
* =============================================================================

.subckt strobe_preamp INP VBL VTHR VDAC VMID NB PB HA HB OP ON VDDA VSS

* Every current sink is a copy of the bias cell's NB unit (nfet_01v8 W=2 L=1),
* repeated rather than widened, so that ratios hold without width effects.
* GT's and GD's tails alone are drawn 1.5 % wide (W=2.03): the pair's
* compression left the threshold's scale 2.3 % low on the extracted core, and
* GT's transconductance follows its tail current. GD's sinks grow with GT's
* so that the standing currents on GP and GN stay equal.
* GT, GD and each input device are built from one lvt unit (W=16 L=0.5) for
* the same reason: the 1:1 threshold rests on the GT to pair ratio.

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------
* DP is the drain of the reference (VBL) side, so OP rises with INP.
XMIN1  DN   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four lvt units a side, 40 uA near weak inversion, 32 um2 for offset
XMIN2  DN   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN3  DN   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN4  DN   INP  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRF1  DP   VBL  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRF2  DP   VBL  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRF3  DP   VBL  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRF4  DP   VBL  TAIL VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTL1  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 NB units, 80 uA
XMTL2  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL3  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL4  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL5  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL6  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL7  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL8  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL9  TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL10 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL11 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL12 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL13 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL14 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL15 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL16 TAIL NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Loads and shift network
* -----------------------------------------------------------------------------
* RL is one resistor unit and RS seven in series, so RS/RL = 7 holds over
* process and temperature and the threshold maps 1:1.
XRLP   VDDA DP   VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ RL, about 3.5 kOhm: gain near 2.4
XRLN   VDDA DN   VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP1  DP   SP1  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ RS = 7 RL, reference side
XRSP2  SP1  SP2  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP3  SP2  SP3  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP4  SP3  SP4  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP5  SP4  SP5  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP6  SP5  SP6  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSP7  SP6  GP   VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN1  DN   SN1  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ RS = 7 RL, input side
XRSN2  SN1  SN2  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN3  SN2  SN3  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN4  SN3  SN4  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN5  SN4  SN5  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN6  SN5  SN6  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRSN7  SN6  GN   VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
* CS bypasses RS for the signal and is the only low-pass on the shift
* currents. Nothing else may hang on GP or GN, because a path to a supply
* there would divide the fast gain. The bottom plate's capacitance to the
* substrate goes on DP and DN, where RL drives it, not on GP and GN.
XCSP   GP   DP   sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ about 1.9 pF, corner near 3 MHz with RS; top plate on GP
XCSN   GN   DN   sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* -----------------------------------------------------------------------------
* Threshold transconductor GT
* -----------------------------------------------------------------------------
* One lvt unit a side against the pair's four, at the same current density,
* so it compresses as the pair does and the threshold tracks to 50 mV.
XMTH   GP   VTHR GTS  VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ quarter of the pair
XMTB   GTD  VBL  GTS  VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTT1  GTS  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64  $ 4 NB units 1.5 % wide, 20.3 uA: lifts the mapping's scale by 1.6 %
XMTT2  GTS  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
XMTT3  GTS  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
XMTT4  GTS  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
* The idle drain sits near GP so that both devices see the same Vds.
XRTD1  VDDA TD1  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ 12 RL units in series, about 43 kOhm
XRTD2  TD1  TD2  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD3  TD2  TD3  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD4  TD3  TD4  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD5  TD4  TD5  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD6  TD5  TD6  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD7  TD6  TD7  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD8  TD7  TD8  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD9  TD8  TD9  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD10 TD9  TD10 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD11 TD10 TD11 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRTD12 TD11 GTD  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45

* -----------------------------------------------------------------------------
* Trim transconductor GD
* -----------------------------------------------------------------------------
* Each side has its own sink and the degeneration sits between the sources,
* so it carries no standing current and costs no headroom. Its standing
* 10 uA on GN matches GT's on GP.
XMDM   GN   VMID GDA  VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same unit as GT
XMDD   GDD  VDAC GDB  VSS  sky130_fd_pr__nfet_01v8_lvt W=16  L=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58
XRDG1  GDA  GR1  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ 14 RL units in series, about 50 kOhm, gD about gT/8
XRDG2  GR1  GR2  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG3  GR2  GR3  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG4  GR3  GR4  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG5  GR4  GR5  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG6  GR5  GR6  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG7  GR6  GR7  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG8  GR7  GR8  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG9  GR8  GR9  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG10 GR9  GR10 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG11 GR10 GR11 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG12 GR11 GR12 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG13 GR12 GR13 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDG14 GR13 GDB  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XMDA1  GDA  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64  $ 2 NB units 1.5 % wide, 10.15 uA, as GT's standing current
XMDA2  GDA  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
XMDB1  GDB  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
XMDB2  GDB  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2.03 L=1    ad=0.59 as=0.59 pd=4.64 ps=4.64
XRDD1  VDDA DD1  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45  $ 12 RL units in series, idle drain near GN as for GT
XRDD2  DD1  DD2  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD3  DD2  DD3  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD4  DD3  DD4  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD5  DD4  DD5  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD6  DD5  DD6  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD7  DD6  DD7  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD8  DD7  DD8  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD9  DD8  DD9  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD10 DD9  DD10 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD11 DD10 DD11 VSS  sky130_fd_pr__res_high_po_0p69 L=6.45
XRDD12 DD11 GDD  VSS  sky130_fd_pr__res_high_po_0p69 L=6.45

* -----------------------------------------------------------------------------
* Standing current return
* -----------------------------------------------------------------------------
* Matched pfets hand back all of GT's and GD's standing 10 uA at GP and GN,
* which lifts both shift nodes and the comparator's common mode. With only
* half returned the comparator's tail sat at 0.03 V at ss_cold with code 0
* and the 50 mV setting. PB units ran out of headroom there (GP is then
* within 0.2 V of VDDA), so the return has its own wide, low-Vdsat mirror.
XMPD   PK   PK   VDDA VDDA sky130_fd_pr__pfet_01v8     W=16  L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ return diode, 5 uA at a low Vdsat
XMPS   PK   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58    $ one NB unit
XMPP1  GP   PK   VDDA VDDA sky130_fd_pr__pfet_01v8     W=16  L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two copies a side, 10 uA
XMPP2  GP   PK   VDDA VDDA sky130_fd_pr__pfet_01v8     W=16  L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPN1  GN   PK   VDDA VDDA sky130_fd_pr__pfet_01v8     W=16  L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPN2  GN   PK   VDDA VDDA sky130_fd_pr__pfet_01v8     W=16  L=1    ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* Switched hysteresis current
* -----------------------------------------------------------------------------
* During a hit IH is drawn from DN, below RL, so ON drops at once and the
* falling trip sits IH/gin under the rising one, which does not move. IH is
* two stacks of four NB units, about half a unit, so it tracks the pair's
* tail over process; a longer device does not scale down with L at these
* lengths. Otherwise IH is dumped from VDDA, so the NB line's load is steady.
XHI1   HS   NB   HS1  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NB units in series, a quarter each
XHI2   HS1  NB   HS2  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI3   HS2  NB   HS3  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI4   HS3  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI5   HS   NB   HS5  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second stack
XHI6   HS5  NB   HS6  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI7   HS6  NB   HS7  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHI8   HS7  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XHSN   DN   HA   HS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, little charge onto DN
XHSD   VDDA HB   HS   VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Undershoot catch
* -----------------------------------------------------------------------------
* With INP far under VBL the input side carries no current, DN and GN rise to
* within 20 mV of VDDA, and the return pfets on GN fall into triode. RS then
* carries GD's standing current, CS charges to the wrong shift, and on the
* return to the baseline ON sits low for about 50 ns, which fired HIT with no
* crossing. Once INP is n Vt ln 6 under VBL (62 to 88 mV over the corners), a
* switch between DN and DP makes the two sides share the tail's current, so
* DN stays near its idle level and CS keeps its shift. A closed switch divides
* the gain, so it must stay open through the delay measurement's step, which
* starts 45 mV under VBL at the 5 mV setting.
XUDI   UA   INP  UT   VSS  sky130_fd_pr__nfet_01v8_lvt W=4    L=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ equal pair, 4 um2 a side; with the mirror the trip's sigma is near 4 mV
XUDR   UK   VBL  UT   VSS  sky130_fd_pr__nfet_01v8_lvt W=4    L=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
XUPA   UA   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ mirror of 1 to 6 sets the offset; small gates, so it lets go of UK within a few ns
XUPK1  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58  $ six copies, so UK rises at six times the input side
XUPK2  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XUPK3  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XUPK4  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XUPK5  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XUPK6  UK   UA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XUT1   UT   NB   UT1  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two NB units in series, about 2.4 uA, so UK falls in time for a 20 ns undershoot
XUT2   UT1  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XUSW   DN   UK   DP   VDDA sky130_fd_pr__pfet_01v8_lvt W=8    L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ near RL/4 closed, so DN stays within 15 mV of idle

* A shallow undershoot is met by equal sinks on DN and DP, turned on once INP
* is n Vt ln 2 (20 to 35 mV) under VBL. Being a common mode they leave the gain
* alone, so they may stay on through the delay measurement's step.
XVDI   VA   INP  VT   VSS  sky130_fd_pr__nfet_01v8_lvt W=4    L=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ as XUDI
XVDR   VK   VBL  VT   VSS  sky130_fd_pr__nfet_01v8_lvt W=4    L=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
XVPA   VA   VA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ mirror of 1 to 2
XVPK1  VK   VA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XVPK2  VK   VA   VDDA VDDA sky130_fd_pr__pfet_01v8     W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
XVT1   VT   NB   VT1  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ four NB units in series, about 1.2 uA
XVT2   VT1  NB   VT2  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XVT3   VT2  NB   VT3  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XVT4   VT3  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XVSN   VCN  VK   DN   VDDA sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ lvt: on with DP 0.3 V down at ss_cold
XVSP   VCP  VK   DP   VDDA sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
XVCN1  VCN  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 NB units a side, 10 uA
XVCN2  VCN  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XVCP1  VCP  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58
XVCP2  VCP  NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2    L=1    ad=0.58 as=0.58 pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Followers
* -----------------------------------------------------------------------------
* Each follower sits in its own p-well over deep n-well with the body on its
* source, so its shift carries no body effect at ss_cold.
XMFP   VDDA GP   OP   OP   sky130_fd_pr__nfet_01v8_lvt W=16  L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 20 uA; it drives the comparator pair, so its current sets a ns of delay, short for a small shift
XMFN   VDDA GN   ON   ON   sky130_fd_pr__nfet_01v8_lvt W=16  L=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSP1  OP   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 NB units, 20 uA
XMSP2  OP   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP3  OP   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4  OP   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1  ON   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2  ON   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3  ON   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN4  ON   NB   VSS  VSS  sky130_fd_pr__nfet_01v8     W=2   L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends strobe_preamp
