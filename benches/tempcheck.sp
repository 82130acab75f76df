* tempcheck: corner temperature against ngspice's temp option
* =============================================================================
* tempcheck.sp    corner temperature against ngspice's temp option
* =============================================================================
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32

VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     1.0

* -----------------------------------------------------------------------------
* Operating points
* -----------------------------------------------------------------------------
* The first point is at the corner's temperature. The next two set the option
* after a reset, the last one shows that a reset alone brings back the
* corner's temperature. VDDA current follows the bias cell, the devices and
* the res_high_po loads, and needs no probe inside the core, which may be
* extracted.
.control
save i(vdda)
op
let supply_corner_ua = -i(vdda)*1e6
print supply_corner_ua

reset
option temp=-20
op
let supply_cold_ua = -i(vdda)*1e6
print supply_cold_ua

reset
option temp=85
op
let supply_hot_ua = -i(vdda)*1e6
print supply_hot_ua

reset
op
let supply_reset_ua = -i(vdda)*1e6
print supply_reset_ua
.endc
.end
