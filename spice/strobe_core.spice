* =============================================================================
* strobe_core.spice    preamplifier, comparator and output stage
* =============================================================================

.include strobe_preamp.spice
.include strobe_comparator.spice
.include strobe_output.spice

.subckt strobe_core INP VBL VTHR VDAC VMID NB PB READY HIT VDDA VDDD VSS
XPRE   INP VBL VTHR VDAC VMID NB PB HA HB OP ON VDDA VSS strobe_preamp
XCMP   OP ON NB PB CP CN VDDA VSS strobe_comparator
XOUT   CP NB READY HIT HA HB VDDA VDDD VSS strobe_output
.ends strobe_core
