* =============================================================================
* strobe_mux.spice    test-pulse input multiplexer with slow select
* =============================================================================

.subckt strobe_mux IN TP TEST INP VDDA VSS

* -----------------------------------------------------------------------------
* TEST buffers
* -----------------------------------------------------------------------------

XN1  TESTN  TEST   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on TEST
XP1  TESTN  TEST   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.25: 0.15 um leaks 57 nA/um at ff, 85 C
XN2  TESTB  TESTN  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XN1
XP2  TESTB  TESTN  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XP1

* -----------------------------------------------------------------------------
* Turn-off ramps
* -----------------------------------------------------------------------------

* A ramp moves slowly after the TEST edge that turns its path off, and snaps back on the other edge so
* that it never holds back a turn-on.

* IN path, after TEST rises
XRA  TESTB  OFFINU VSS    sky130_fd_pr__res_high_po_0p35 L=54                                    $ 55 kOhm, 11 ns with XCA
XCA  OFFINU VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ 0.2 pF
XNA  OFFINU TESTN  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset when TEST falls
XRB  TESTN  OFFIND VSS    sky130_fd_pr__res_high_po_0p35 L=54                                    $ as XRA
XCB  OFFIND VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCA
XPB  OFFIND TESTB  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when TEST falls, L as XP1

* TP path, after TEST falls
XRC  TESTN  OFFTPU VSS    sky130_fd_pr__res_high_po_0p35 L=54                                    $ as XRA
XCC  OFFTPU VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCA
XNC  OFFTPU TESTB  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset when TEST rises
XRD  TESTB  OFFTPD VSS    sky130_fd_pr__res_high_po_0p35 L=54                                    $ as XRA
XCD  OFFTPD VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCA
XPD  OFFTPD TESTN  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when TEST rises, L as XP1

* -----------------------------------------------------------------------------
* Gate lines
* -----------------------------------------------------------------------------

* Turn-on is an RC edge, slowest near the rail where the channel forms. Turn-off is drawn by a long
* device whose gate follows a ramp, so it starts gently where the channel collapses and only after the
* other path already holds INP; a plain RC turn-off is steepest there and gave 0.8 mV.

* IN nfet gate
XPE  UPNI   TEST   VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on, L as XP1
XRE  UPNI   GNIN   VSS    sky130_fd_pr__res_high_po_0p35 L=40                                    $ 41 kOhm, 10 ns with XCE and the gates
XNE  GNIN   OFFINU DNNI   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turn-off, weak so its ramp sets the start
XRE2 DNNI   VSS    VSS    sky130_fd_pr__res_high_po_0p35 L=16                                    $ 17 kOhm, caps the end of the turn-off
XCE  GNIN   VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ 0.2 pF, swamps the switch gates

* IN pfet gate
XNF  DNPI   TESTN  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turn-on
XRF  GPIN   DNPI   VSS    sky130_fd_pr__res_high_po_0p35 L=40                                    $ as XRE
XPF  GPIN   OFFIND UPPI   VDDA sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNE
XRF2 VDDA   UPPI   VSS    sky130_fd_pr__res_high_po_0p35 L=16                                    $ as XRE2
XCF  GPIN   VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCE

* TP nfet gate
XPG  UPNT   TESTN  VDDA   VDDA sky130_fd_pr__pfet_01v8 W=1    L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPE
XRG  UPNT   GNTP   VSS    sky130_fd_pr__res_high_po_0p35 L=40                                    $ as XRE
XNG  GNTP   OFFTPU DNNT   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XNE
XRG2 DNNT   VSS    VSS    sky130_fd_pr__res_high_po_0p35 L=16                                    $ as XRE2
XCG  GNTP   VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCE

* TP pfet gate
XNH  DNPT   TESTB  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XNF
XRH  GPTP   DNPT   VSS    sky130_fd_pr__res_high_po_0p35 L=40                                    $ as XRE
XPH  GPTP   OFFTPD UPPT   VDDA sky130_fd_pr__pfet_01v8 W=1    L=1    ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNE
XRH2 VDDA   UPPT   VSS    sky130_fd_pr__res_high_po_0p35 L=16                                    $ as XRE2
XCH  GPTP   VSS           sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                   $ as XCE

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------

* IN to INP while TEST is low
XNI  IN     GNIN   INP    VSS  sky130_fd_pr__nfet_01v8_lvt W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ helps XPI near 0.95 V; wider adds overlap glitch
XPI  IN     GPIN   INP    VDDA sky130_fd_pr__pfet_01v8_lvt W=22 L=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 865 Ohm at 0.95 V, ss_cold

* TP to INP while TEST is high
XNT  TP     GNTP   INP    VSS  sky130_fd_pr__nfet_01v8_lvt W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ as XNI
XPT  TP     GPTP   INP    VDDA sky130_fd_pr__pfet_01v8_lvt W=22 L=0.35 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XPI

.ends strobe_mux
