strobe_bias start-up from supply ramp and from enable
* =============================================================================
* startup.sp    bias start-up, wake timer and line settling
* =============================================================================

.include ../spice/strobe_bias.spice

.param t_en_off = 3u
.param t_en_on  = 5u
.param t_stop   = 7u
.csparam vdd_run  = {vdd}
.csparam t_en_off = {t_en_off}
.csparam t_en_on  = {t_en_on}
.csparam t_stop   = {t_stop}

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------

* Every supply ramps together; the measured units have their own copies to read their current
VCELL vdda_cell 0 pwl(0 0 1u {vdd})
VLOAD vdda      0 pwl(0 0 1u {vdd})
VUN   vun       0 pwl(0 0 1u {vdd})
VUP   vup       0 pwl(0 0 1u {vdd})
VUR   vur       0 pwl(0 0 1u {vdd})

* EN follows the supply ramp, then sleeps from t_en_off to t_en_on
VEN   en_src    0 pwl(0 0 1u {vdd} {t_en_off} {vdd} {t_en_off+1n} 0 {t_en_on} 0 {t_en_on+1n} {vdd})
REN   en_src    en 500

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------

XDUT en nb pb pr ready enb vdda_cell 0 strobe_bias

* -----------------------------------------------------------------------------
* Line loads
* -----------------------------------------------------------------------------

* 39 NB units lumped as one device of the same area, plus the measured unit
XLN  vdda  nb  0    0    sky130_fd_pr__nfet_01v8 W=78 L=1 ad=22.6 as=22.6 pd=156.6 ps=156.6
Cwnb nb    0   0.2p   $ estimated wire load
XUN  vun   nb  0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 PB units lumped, plus the measured unit into a diode
XLP  lpd   pb  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLPD lpd   lpd 0    0    sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Cwpb pb    0   50f   $ estimated wire load
XUP  upd   pb  vup  vup  sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPD upd   upd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one PR unit, plus the measured unit into a diode
XLR  lrd   pr  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLRD lrd   lrd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwpr pr    0   30f   $ estimated wire load
XUR  urd   pr  vur  vur  sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XURD urd   urd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY into a NAND input, ENB into the DAC's switch gates
XRDN rdo   ready 0   0   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRDP rdo   ready vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwrd ready 0   15f   $ estimated wire load
XEBN ebo   enb 0    0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cweb enb   0   3f   $ estimated wire load

.control
save i(VUN) i(VUP) i(VUR) i(VCELL) v(en) v(ready) v(enb)
tran 1n $&t_stop 0 2n

* unit currents, positive into the unit
let inb = -i(VUN)
let ipb = -i(VUP)
let ipr = -i(VUR)

* settled values at the end of each event
let nb_ramp_end = -1
let pb_ramp_end = -1
let pr_ramp_end = -1
let nb_en_end   = -1
let pb_en_end   = -1
let pr_en_end   = -1
meas tran nb_ramp_end avg inb from=2.8u to=2.95u
meas tran pb_ramp_end avg ipb from=2.8u to=2.95u
meas tran pr_ramp_end avg ipr from=2.8u to=2.95u
meas tran nb_en_end   avg inb from=6.8u to=6.95u
meas tran pb_en_end   avg ipb from=6.8u to=6.95u
meas tran pr_en_end   avg ipr from=6.8u to=6.95u

* last exit from the 1 % band after the supply ramp
let err_nb = abs(inb/nb_ramp_end - 1)
let err_pb = abs(ipb/pb_ramp_end - 1)
let err_pr = abs(ipr/pr_ramp_end - 1)
let t_nb_ramp = -1
let t_pb_ramp = -1
let t_pr_ramp = -1
meas tran t_nb_ramp when err_nb=0.01 cross=last from=0 to=2.95u
meas tran t_pb_ramp when err_pb=0.01 cross=last from=0 to=2.95u
meas tran t_pr_ramp when err_pr=0.01 cross=last from=0 to=2.95u

* last exit from the 1 % band after EN rises
let err_nb = abs(inb/nb_en_end - 1)
let err_pb = abs(ipb/pb_en_end - 1)
let err_pr = abs(ipr/pr_en_end - 1)
let t_nb_en = -1
let t_pb_en = -1
let t_pr_en = -1
meas tran t_nb_en when err_nb=0.01 cross=last from=$&t_en_on to=6.95u
meas tran t_pb_en when err_pb=0.01 cross=last from=$&t_en_on to=6.95u
meas tran t_pr_en when err_pr=0.01 cross=last from=$&t_en_on to=6.95u

* READY after EN rises and falls, and held low in sleep
let half = vdd_run/2
let t_ready_up = -1
let t_ready_dn = -1
let ready_sleep = -1
meas tran t_ready_up trig v(en) val=$&half rise=2 targ v(ready) val=$&half rise=2
meas tran t_ready_dn trig v(en) val=$&half fall=1 targ v(ready) val=$&half fall=1
meas tran ready_sleep max v(ready) from=3.1u to=$&t_en_on

* ENB, the complement of EN
let enb_run   = -1
let enb_sleep = -1
meas tran enb_run   avg v(enb) from=2.8u to=2.95u
meas tran enb_sleep avg v(enb) from=4.8u to=4.95u

* cell supply current, running and asleep
let i_run   = 1
let i_sleep = 1
meas tran i_run   avg i(VCELL) from=2.8u to=2.95u
meas tran i_sleep avg i(VCELL) from=4.8u to=4.95u

* failed measures
let failures = 0
foreach name nb_ramp_end pb_ramp_end pr_ramp_end nb_en_end pb_en_end pr_en_end t_nb_ramp t_pb_ramp t_pr_ramp t_nb_en t_pb_en t_pr_en t_ready_up t_ready_dn ready_sleep enb_run enb_sleep
  if $name < 0
    echo "failed measure: $name"
    let failures = failures + 1
  end
end
if i_run > 0 | i_sleep > 0
  echo "failed measure: supply current"
  let failures = failures + 1
end

* figures
let ramp_us = 1e6*t_nb_ramp
if t_pb_ramp > t_nb_ramp
  let ramp_us = 1e6*t_pb_ramp
end
if 1e6*t_pr_ramp > ramp_us
  let ramp_us = 1e6*t_pr_ramp
end
let enable_us = t_nb_en
if t_pb_en > enable_us
  let enable_us = t_pb_en
end
if t_pr_en > enable_us
  let enable_us = t_pr_en
end
let enable_us      = 1e6*(enable_us - t_en_on)
* The supply event counts from the end of its 1 us ramp, when VDDA has
* arrived; before that the unit currents follow the supply itself.
let ramp_settle_us = ramp_us - 1
let startup_us     = ramp_settle_us
if enable_us > startup_us
  let startup_us = enable_us
end
let ready_us      = 1e6*t_ready_up
if failures > 0
  let startup_us = 99
  let ready_us   = 99
end
let ready_fall_ns = 1e9*t_ready_dn
let nb_ua    = 1e6*nb_en_end
let pb_ua    = 1e6*pb_en_end
let pr_ua    = 1e6*pr_en_end
let bias_ua  = -1e6*i_run
let sleep_ua = -1e6*i_sleep

echo "startup_us = $&startup_us"
echo "ramp_us = $&ramp_us"
echo "ramp_settle_us = $&ramp_settle_us"
echo "enable_us = $&enable_us"
echo "ready_us = $&ready_us"
echo "ready_fall_ns = $&ready_fall_ns"
echo "nb_ua = $&nb_ua"
echo "pb_ua = $&pb_ua"
echo "pr_ua = $&pr_ua"
echo "bias_ua = $&bias_ua"
echo "sleep_tran_ua = $&sleep_ua"
echo "enb_run_v = $&enb_run"
echo "enb_sleep_v = $&enb_sleep"
echo "meas_failures = $&failures"

.endc
.end
