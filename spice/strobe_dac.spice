* =============================================================================
* strobe_dac.spice    6-bit trim string DAC centred on VBL
* =============================================================================

* -----------------------------------------------------------------------------
* Helpers
* -----------------------------------------------------------------------------

* transmission gate pair, A0 when S low, A1 when S high
.subckt strobe_dac_pick A0 A1 Y S SB VDDA VSS
XN0 A0 SB Y VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ lvt: taps reach 1.26 V at 1.62 V supply
XP0 A0 S  Y VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 2.7 kOhm a gate, 0.7 to 1.3 V, ss_cold
XN1 A1 S  Y VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ as XN0
XP1 A1 SB Y VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XP0
.ends strobe_dac_pick

* eight taps to one, three bits
.subckt strobe_dac_pick8 A0 A1 A2 A3 A4 A5 A6 A7 Y S0 S1 S2 SB0 SB1 SB2 VDDA VSS
X10 A0  A1  Y10 S0 SB0 VDDA VSS strobe_dac_pick
X11 A2  A3  Y11 S0 SB0 VDDA VSS strobe_dac_pick
X12 A4  A5  Y12 S0 SB0 VDDA VSS strobe_dac_pick
X13 A6  A7  Y13 S0 SB0 VDDA VSS strobe_dac_pick
X20 Y10 Y11 Y20 S1 SB1 VDDA VSS strobe_dac_pick
X21 Y12 Y13 Y21 S1 SB1 VDDA VSS strobe_dac_pick
X30 Y20 Y21 Y   S2 SB2 VDDA VSS strobe_dac_pick
.ends strobe_dac_pick8

* bit buffer, complement and true
.subckt strobe_dac_bit A Y YB VDDA VSS
XN1 YB A  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the trim line
XP1 YB A  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25: at 0.15 um it leaks 57 nA/um at ff, 85 C
XN2 Y  YB VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives up to 64 switch gates
XP2 Y  YB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2    L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1, twice XN2
.ends strobe_dac_bit

* -----------------------------------------------------------------------------
* DAC
* -----------------------------------------------------------------------------

.subckt strobe_dac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PR ENB VBL VDAC VMID VDDA VSS

* string current
XMT1 TAP64 PR VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PR unit, 5 uA
XMT2 TAP64 PR VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit, 10 uA string

* string sink
XMR  SINKG PR    VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PR unit for the sink
XMD  SINKG SINKG VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vgs under the 0.81 V string bottom
XMS1 TAP0  SINKG VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:2 of XMD
XMS2 TAP0  SINKG VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:2 of XMD

* sleep
* PR is already at VDDA in sleep; hold the sink gate low so the string floats at VBL.
XMOFF SINKG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only discharges the sink gate

* string
* Every segment is 581 Ohm (a 221 Ohm head and 360 Ohm of body), 5.8 mV at
* 10 uA, so a code moves the threshold about 0.9 mV and the half code left
* after trim is under 0.45 mV. TAP32 is VBL.
XR0  TAP0  TAP1  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR1  TAP1  TAP2  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR2  TAP2  TAP3  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR3  TAP3  TAP4  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR4  TAP4  TAP5  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR5  TAP5  TAP6  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR6  TAP6  TAP7  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR7  TAP7  TAP8  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR8  TAP8  TAP9  VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR9  TAP9  TAP10 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR10 TAP10 TAP11 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR11 TAP11 TAP12 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR12 TAP12 TAP13 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR13 TAP13 TAP14 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR14 TAP14 TAP15 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR15 TAP15 TAP16 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR16 TAP16 TAP17 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR17 TAP17 TAP18 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR18 TAP18 TAP19 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR19 TAP19 TAP20 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR20 TAP20 TAP21 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR21 TAP21 TAP22 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR22 TAP22 TAP23 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR23 TAP23 TAP24 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR24 TAP24 TAP25 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR25 TAP25 TAP26 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR26 TAP26 TAP27 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR27 TAP27 TAP28 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR28 TAP28 TAP29 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR29 TAP29 TAP30 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR30 TAP30 TAP31 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR31 TAP31 VBL   VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR32 VBL   TAP33 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR33 TAP33 TAP34 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR34 TAP34 TAP35 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR35 TAP35 TAP36 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR36 TAP36 TAP37 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR37 TAP37 TAP38 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR38 TAP38 TAP39 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR39 TAP39 TAP40 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR40 TAP40 TAP41 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR41 TAP41 TAP42 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR42 TAP42 TAP43 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR43 TAP43 TAP44 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR44 TAP44 TAP45 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR45 TAP45 TAP46 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR46 TAP46 TAP47 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR47 TAP47 TAP48 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR48 TAP48 TAP49 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR49 TAP49 TAP50 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR50 TAP50 TAP51 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR51 TAP51 TAP52 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR52 TAP52 TAP53 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR53 TAP53 TAP54 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR54 TAP54 TAP55 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR55 TAP55 TAP56 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR56 TAP56 TAP57 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR57 TAP57 TAP58 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR58 TAP58 TAP59 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR59 TAP59 TAP60 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR60 TAP60 TAP61 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR61 TAP61 TAP62 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR62 TAP62 TAP63 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment
XR63 TAP63 TAP64 VSS sky130_fd_pr__res_high_po_1p41 L=1.405 $ 581 Ohm segment

* trim bits
XB0 TRIM0 S0 SB0 VDDA VSS strobe_dac_bit
XB1 TRIM1 S1 SB1 VDDA VSS strobe_dac_bit
XB2 TRIM2 S2 SB2 VDDA VSS strobe_dac_bit
XB3 TRIM3 S3 SB3 VDDA VSS strobe_dac_bit
XB4 TRIM4 S4 SB4 VDDA VSS strobe_dac_bit
XB5 TRIM5 S5 SB5 VDDA VSS strobe_dac_bit

* tap tree
XT0 TAP0  TAP1  TAP2  TAP3  TAP4  TAP5  TAP6  TAP7  GROUP0 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT1 TAP8  TAP9  TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 GROUP1 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT2 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 GROUP2 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT3 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 GROUP3 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT4 VBL   TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 GROUP4 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT5 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 GROUP5 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT6 TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 GROUP6 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XT7 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 GROUP7 S0 S1 S2 SB0 SB1 SB2 VDDA VSS strobe_dac_pick8
XTOP GROUP0 GROUP1 GROUP2 GROUP3 GROUP4 GROUP5 GROUP6 GROUP7 PICKED S3 S4 S5 SB3 SB4 SB5 VDDA VSS strobe_dac_pick8

* centre path
* Six gates always on, as many as the tap tree, so VMID sees the same series resistance as VDAC.
XM1 VBL  VBL  MID1   VSS VDDA VDDA VSS strobe_dac_pick
XM2 MID1 MID1 MID2   VSS VDDA VDDA VSS strobe_dac_pick
XM3 MID2 MID2 MID3   VSS VDDA VDDA VSS strobe_dac_pick
XM4 MID3 MID3 MID4   VSS VDDA VDDA VSS strobe_dac_pick
XM5 MID4 MID4 MID5   VSS VDDA VDDA VSS strobe_dac_pick
XM6 MID5 MID5 CENTRE VSS VDDA VDDA VSS strobe_dac_pick

* output filters
XRF1 PICKED VDAC VSS sky130_fd_pr__res_high_po_0p35 L=94 $ 95 kOhm, about 43 ns with XCF1 and the load
XRF2 CENTRE VMID VSS sky130_fd_pr__res_high_po_0p35 L=94 $ as XRF1
XCF1 VDAC VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.40 pF
XCF2 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ as XCF1

.ends strobe_dac
