* =============================================================================
* fixture.spice    supplies, drivers and loads around one channel
* =============================================================================

* Decks set code, test and the stimulus sources SIN and STP, then include this.

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
VDDA   VDDA  0     {vdd}
VDDD   VDDD  0     {vddd}
VHALFD HALFD 0     {vddd/2}                   $ decision level on VDDD
VHALFA HALFA 0     {vdd/2}                    $ decision level on VDDA
VBLS   VBLS  0     1.0
RBL    VBLS  VBL   100                     $ shared baseline reference
RTHR   VTHRS VTHR  1k                      $ threshold setting through its filter resistor

* -----------------------------------------------------------------------------
* Shaper and tester through their output impedance
* -----------------------------------------------------------------------------
* Both are noiseless in .noise, so that the input noise is the channel's own.
RIN    SIN   IN    1k noisy=0
RTP    STP   TP    1k noisy=0

* -----------------------------------------------------------------------------
* Trim code and test select, VDDA logic through 100 ohm
* -----------------------------------------------------------------------------
VT5    T5S   0     {vdd*(floor(code/32) - 2*floor(code/64))}
VT4    T4S   0     {vdd*(floor(code/16) - 2*floor(code/32))}
VT3    T3S   0     {vdd*(floor(code/8)  - 2*floor(code/16))}
VT2    T2S   0     {vdd*(floor(code/4)  - 2*floor(code/8))}
VT1    T1S   0     {vdd*(floor(code/2)  - 2*floor(code/4))}
VT0    T0S   0     {vdd*(code - 2*floor(code/2))}
RT5    T5S   TRIM5 100
RT4    T4S   TRIM4 100
RT3    T3S   TRIM3 100
RT2    T2S   TRIM2 100
RT1    T1S   TRIM1 100
RT0    T0S   TRIM0 100
RTEST  TESTS TEST  100
REN    ENS   EN    100

* -----------------------------------------------------------------------------
* Channel and its loads
* -----------------------------------------------------------------------------
XCH    IN TP TEST VBL VTHR TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN HIT TESTD READYD VDDA VDDD 0 strobe_channel
CHIT   HIT   0     20f
XLOAD  HIT 0 0 VDDD VDDD HITB sky130_fd_sc_hd__inv_1
XLOADT TESTD 0 0 VDDD VDDD TESTDB sky130_fd_sc_hd__inv_1
XLOADR READYD 0 0 VDDD VDDD READYDB sky130_fd_sc_hd__inv_1
