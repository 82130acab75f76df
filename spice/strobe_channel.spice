* =============================================================================
* strobe_channel.spice    one discriminator channel, top level
* =============================================================================

.include strobe_mux.spice
.include strobe_bias.spice
.include strobe_dac.spice
.include strobe_core.spice
.include strobe_shift.spice

.subckt strobe_channel IN TP TEST VBL VTHR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN HIT TESTD READYD VDDA VDDD VSS

XMUX   IN TP TEST INP VDDA VSS strobe_mux
XBIAS  EN NB PB PR READY ENB VDDA VSS strobe_bias
XDAC   TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PR ENB VBL VDAC VMID VDDA VSS strobe_dac
XCORE  INP VBL VTHR VDAC VMID NB PB READY HIT VDDA VDDD VSS strobe_core
XSHIFT TEST READY TESTD READYD VDDA VDDD VSS strobe_shift

* -----------------------------------------------------------------------------
* Wire loads between blocks
* -----------------------------------------------------------------------------
CWNB   NB     VSS 30f  $ estimated wire load
CWPB   PB     VSS 20f  $ estimated wire load
CWPR   PR     VSS 20f  $ estimated wire load
CWRDY  READY  VSS 10f  $ estimated wire load
CWVDAC VDAC   VSS 10f  $ estimated wire load
CWVMID VMID   VSS 10f  $ estimated wire load
CWINP  INP    VSS 15f  $ estimated wire load
CWTSTD TESTD  VSS 10f  $ estimated wire load
CWRDYD READYD VSS 10f  $ estimated wire load

.ends strobe_channel
