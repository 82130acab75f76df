strobe_bias temperature flatness and sleep current
* =============================================================================
* bias_temp.sp    PR flatness over temperature, run and sleep current
* =============================================================================

.include ../spice/strobe_bias.spice

* PR unit current times string resistance at tt, for the corner deviation
.param ir_tt = 0.05667
.csparam ir_tt = {ir_tt}
.csparam vdd_run = {vdd}

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------

VCELL vdda_cell 0  {vdd}
VLOAD vdda      0  {vdd}
VEN   en_src    0  {vdd}
REN   en_src    en 1k

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------

XDUT en nb pb pr ready enb vdda_cell 0 strobe_bias

* -----------------------------------------------------------------------------
* Line loads
* -----------------------------------------------------------------------------

* 38 NB units lumped as one device of the same area, plus units with drains at vdd and 0.5 V
XLN  vdda  nb  0    0    sky130_fd_pr__nfet_01v8 W=76 L=1 ad=22.0 as=22.0 pd=152.6 ps=152.6
Cwnb nb    0   0.2p   $ estimated wire load
VUN  vun   0   {vdd}
XUN  vun   nb  0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUNL vunl  0   0.5
XUNL vunl  nb  0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 PB units lumped, 1 PR unit, and the measured units into diodes
XLP  lpd   pb  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLPD lpd   lpd 0    0    sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
VUP  vup   0   {vdd}
XUP  upd   pb  vup  vup  sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPD upd   upd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XLR  lrd   pr  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLRD lrd   lrd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUR  vur   0   {vdd}
XUR  urd   pr  vur  vur  sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XURD urd   urd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwrd ready 0 20f   $ estimated wire load
Cwen enb   0 5f   $ estimated wire load

* -----------------------------------------------------------------------------
* String resistor sample
* -----------------------------------------------------------------------------

VSTR str 0 1
XSTR str 0 0 sky130_fd_pr__res_high_po_0p35 L=10

.control
save i(VUN) i(VUNL) i(VUP) i(VUR) i(VCELL) i(VSTR)

* run point at the corner temperature
op
let nb_ua    = -i(VUN)*1e6
let nb_05_ua = -i(VUNL)*1e6
let pb_ua    = -i(VUP)*1e6
let pr_ua    = -i(VUR)*1e6
let bias_ua  = -i(VCELL)*1e6
let pr_ir    = -i(VUR)/(-i(VSTR))
let pr_dev   = 100*(pr_ir/ir_tt - 1)
echo "nb_ua = $&nb_ua"
echo "nb_05_ua = $&nb_05_ua"
echo "pb_ua = $&pb_ua"
echo "pr_ua = $&pr_ua"
echo "bias_ua = $&bias_ua"
echo "pr_ir_v = $&pr_ir"
echo "pr_ir_dev_pct = $&pr_dev"

* sleep at the corner temperature
alter VEN dc=0
op
let sleep_ua = -i(VCELL)*1e6
echo "sleep_ua = $&sleep_ua"

* sleep at 85 C whatever the corner
set temp = 85
op
let sleep_85_ua = -i(VCELL)*1e6
echo "sleep_85_ua = $&sleep_85_ua"

* PR times string resistance over temperature
alter VEN dc=$&vdd_run
dc temp -20 85 5
let ir    = -i(VUR)/(-i(VSTR))
let ir_hi = vecmax(ir)
let ir_lo = vecmin(ir)
let pr_flat_pct = 100*(ir_hi - ir_lo)/mean(ir)
let ir_m20 = ir[0]
let ir_85  = ir[21]
echo "pr_ir_m20_v = $&ir_m20"
echo "pr_ir_85_v = $&ir_85"
echo "pr_flat_pct = $&pr_flat_pct"

.endc
.end
