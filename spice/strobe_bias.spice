* =============================================================================
* strobe_bias.spice    bias cell with power-down and wake timer
* =============================================================================

.subckt strobe_bias EN NB PB PR READY ENB VDDA VSS

* -----------------------------------------------------------------------------
* Enable buffer
* -----------------------------------------------------------------------------

* en_n is the sleep command, en_b the buffered enable
XEN1N en_n  EN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, one input load
XEN1P en_n  EN    VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet for a mid-rail trip
XEN2N en_b  en_n  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ drives the release switches
XEN2P en_b  en_n  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.5  L=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ L=0.25: at 0.15 um it leaks 82 nA in sleep at ff, 85 C
XEN3N ENB   en_b  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ a few fF of switch gates outside
XEN3P ENB   en_b  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ twice the nfet

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------

XMPA nb_core pb_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ the PB unit, 5 uA
XMNA nb_core nb_core VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ the NB unit, 5 uA
XMPB pb_core pb_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ the PB unit, 5 uA
XMNB pb_core nb_core degen VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ four NB units, K = 4
XRS  degen   VSS     VSS       sky130_fd_pr__res_high_po_0p35 L=13.7                                 $ 14.6 kohm sets 5.1 uA at tt

* -----------------------------------------------------------------------------
* Core start-up
* -----------------------------------------------------------------------------

* XSU3 watches the core node, so the kick lets go as soon as the core conducts. A kick
* released by the filtered NB line holds 15 uA on the core until the 1 pF line is charged,
* and the PB units then run at twice their current. Once NB is up the pull-up draws 0.2 uA.
XSU1 kick_up  en_n VDDA     VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ enable gate
XSU2 kick_mid NB   kick_up  VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ weak pull-up, two in series
XSU6 kick     NB   kick_mid VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ L=20 has no valid ss bin
XSU3 kick     nb_core VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ wins once nb_core passes about 0.55 V
XSU4 kick     en_n VSS      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick off in sleep
XSU5 pb_core  kick VSS      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ about 15 uA into the core pfets

* -----------------------------------------------------------------------------
* Vsg over R reference
* -----------------------------------------------------------------------------

* The lvt pfet's Vsg falls about 1.7 mV/K and balances the core's PTAT current in PR.
* Standard-Vt pfets would need 2 V of headroom here.
XRC  VDDA    ctat_a  VSS     sky130_fd_pr__res_high_po_0p35 L=230                                    $ 230 kohm, about 2.2 uA
XMC1 ctat_b  ctat_a  VDDA    VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion for a steep Vsg
XMC2 ctat_n  ctat_b  ctat_a  ctat_a sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, no body effect
XMC3 ctat_n  ctat_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ loop diode, CTAT current
XMC4 ctat_b  ctat_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ returns the current to XMC1
XMC5 ctat_b  nb_core VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.25 uA trickle starts the loop

* -----------------------------------------------------------------------------
* Temperature-flat PR sum
* -----------------------------------------------------------------------------

XMPR pr_core pr_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ the PR unit, 5 uA
XMRP pr_core nb_core VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.95 L=1 ad=0.276 as=0.276 pd=2.48 ps=2.48 $ PTAT half, 2.5 uA; sets the flat point
XMRC pr_core ctat_n  VSS  VSS  sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ CTAT half, 2.5 uA

* -----------------------------------------------------------------------------
* Line filters
* -----------------------------------------------------------------------------

XRFN nb_core NB   VSS  sky130_fd_pr__res_high_po_0p35 L=24                                          $ 25 kohm into 1.1 pF of mirror gates, 27 ns
* Most of PB's capacitance goes to VDDA, so the line follows a fast supply step instead of
* turning its units on harder. The resistor stays low because PB hangs on the core's loop
* node, where a long time constant slows the start-up.
XRFP pb_core PB   VSS  sky130_fd_pr__res_high_po_0p35 L=40                                          $ 41 kohm into 1.0 pF, 41 ns
XCFP VDDA    PB   VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=10 ad=3.48 as=3.48 pd=24.58 ps=24.58     $ 0.75 pF at Vsg 1.2 V
XRFR pr_core PR   VSS  sky130_fd_pr__res_high_po_0p35 L=56                                          $ 57 kohm into 0.75 pF, 43 ns
XCFR VDDA    PR   VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ 0.66 pF, inverted at Vsg 1.2 V

* -----------------------------------------------------------------------------
* Sleep clamps
* -----------------------------------------------------------------------------

XSN1 nb_core en_n VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, core node only
XSN2 NB      en_n VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 1 pF line
XSN3 ctat_n  en_n VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XSP1 pb_core en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ pfet minimum for the nfet's drive
XSP2 PB      en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same
XSP3 pr_core en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same
XSP4 PR      en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same
XSP5 ctat_b  en_b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same

* -----------------------------------------------------------------------------
* Wake timer
* -----------------------------------------------------------------------------

* The ramp runs from the PR current, so its time follows R*C and the trip follows VDDA/2;
* the high-res corners come with low supply and the two partly cancel
XTM1 ramp    pr_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 1.2 uA
XTM2 ramp    en_n    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset in sleep
XTMC ramp    VSS     sky130_fd_pr__cap_mim_m3_1 W=19 L=19.5                                        $ 0.75 pF sets 0.7 us at tt
XTI1N trip1  ramp    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ long, limits the crossing current
XTI1P trip1  ramp    VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58       $ trip near VDDA/2
XTI2N trip2  trip1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, sharpens the edge
XTI2P trip2  trip1   VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ L=0.25 as XEN2P, 37 nA at 0.15 um
XTI3N trip3  trip2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XTI3P trip3  trip2   VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nfet

* -----------------------------------------------------------------------------
* READY gate
* -----------------------------------------------------------------------------

* READY = ramp tripped and enabled; en_n clears it at once on EN falling
XRDP1 ready_p trip3 VDDA    VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, 20 fF load
XRDP2 READY   en_n  ready_p VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ same
XRDN1 READY   trip3 VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parallel pair
XRDN2 READY   en_n  VSS     VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ falls in under 1 ns on EN

.ends strobe_bias
