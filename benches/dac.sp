strobe_dac bench: code sweep, settling, sleep current
* =============================================================================
* dac.sp             trim DAC code sweep, settling and sleep current
* =============================================================================

.include ../spice/strobe_dac.spice

* =============================================================================
* Supplies and references
* =============================================================================

.csparam vdd_level = {vdd}

VSUP  vdda   0      {vdd}
VIDD  vdda   vddut  0
VVBL  vblsrc 0      1.0
RVBL  vblsrc vbl    100

* PR from a pfet diode fed by a kit-resistor current
* The diode current is 1 V over a res_high_po, so it follows the kit resistance as the bias cell does.
XPD   pr     pr     vdda  vdda  sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSET  vset   0      1.0
XRSET vset   rsense 0     sky130_fd_pr__res_high_po_0p35 L=200
VRS   rsense 0      0
FPR   pr     0      VRS   1
XPU   pr     sleepn vdda  vdda  sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
VSLP  sleepn 0      {vdd}

* =============================================================================
* Controls
* =============================================================================

* Trim bits start at code 63, fall to code 0 at 100 ns and rise back at 1.6 us.
VT0  t0src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
VT1  t1src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
VT2  t2src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
VT3  t3src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
VT4  t4src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
VT5  t5src 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0 1600n 0 1601n {vdd})
RT0  t0src trim0 100
RT1  t1src trim1 100
RT2  t2src trim2 100
RT3  t3src trim3 100
RT4  t4src trim4 100
RT5  t5src trim5 100
VENB enbsrc 0 0
RENB enbsrc enb 100

* =============================================================================
* Device under test and its load
* =============================================================================

XDUT trim5 trim4 trim3 trim2 trim1 trim0 pr enb vbl vdac vmid vddut 0 strobe_dac

* degenerated lvt pair, about 50 fF a gate
XL1  load1  vdac  deg1  0    sky130_fd_pr__nfet_01v8_lvt W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XL2  load2  vmid  deg2  0    sky130_fd_pr__nfet_01v8_lvt W=9 L=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRD1 deg1   tail  0     sky130_fd_pr__res_high_po_0p35 L=18.6
XRD2 deg2   tail  0     sky130_fd_pr__res_high_po_0p35 L=18.6
XRL1 vdda   load1 0     sky130_fd_pr__res_high_po_0p35 L=38.7
XRL2 vdda   load2 0     sky130_fd_pr__res_high_po_0p35 L=38.7
ITAIL tail  0     10u

.control
set noaskquit

* results, kept in the constant plot
let failures       = 0
let vdac_code      = vector(64)
let vmid_code      = vector(64)
let vmid_offset_mv = 0
let vbl_share_pct  = 0
let vbl_ua         = 0
let awake_ua       = 0
let settle_ns      = -1
let tau_ns         = -1
let sleep_ua       = -1
let sleep_vbl_ua   = 0
let step_mv        = vector(63)
let min_step_mv    = 0
let max_step_mv    = 0
let down_mv        = 0
let up_mv          = 0
let vdac0_v        = 0
let vdac32_v       = 0
let vdac63_v       = 0
let vlow           = 0
let vhigh          = 0
let tau_level      = 0

* code sweep
let code = 0
while code < 64
  let remain = code
  let bit = 0
  while bit < 6
    let level = (remain - 2 * floor(remain / 2)) * vdd_level
    let remain = floor(remain / 2)
    alter VT$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let vdac_code[code] = v(vdac)
  let vmid_code[code] = v(vmid)
  if code = 32
    let vmid_offset_mv = (v(vmid) - v(vbl)) * 1000
    let upper = v(xdut.tap64) - v(vbl)
    let lower = v(vbl) - v(xdut.tap0)
    let vbl_share_pct = 200 * (upper - lower) / (upper + lower)
    let vbl_ua = -i(VVBL) * 1e6
    let awake_ua = i(VIDD) * 1e6
  end
  let code = code + 1
end

let step_mv     = (vdac_code[1,63] - vdac_code[0,62]) * 1000
let min_step_mv = vecmin(step_mv)
let max_step_mv = vecmax(step_mv)
let down_mv     = (vdac_code[32] - vdac_code[0]) * 1000
let up_mv       = (vdac_code[63] - vdac_code[32]) * 1000
let vdac0_v     = vdac_code[0]
let vdac32_v    = vdac_code[32]
let vdac63_v    = vdac_code[63]
let vlow        = vdac_code[0]
let vhigh       = vdac_code[63]
let tau_level   = (vhigh - vlow) * exp(-1)

* full-scale settling
* The sources hold code 63 for the initial point, as their waveforms do at time zero.
let bit = 0
while bit < 6
  alter VT$&bit dc = $&vdd_level
  let bit = bit + 1
end
tran 0.5n 3100n
let above = v(vdac) - vlow
let below = vhigh - v(vdac)
let fall_end = -1
let rise_end = -1
let fall_tau = -1
meas tran fall_end when above = 1m       fall = last from = 100n  to = 1600n
meas tran rise_end when below = 1m       fall = last from = 1600n to = 3100n
meas tran fall_tau when above = tau_level fall = 1   from = 100n  to = 1600n
if fall_end < 0 | rise_end < 0 | fall_tau < 0
  echo "error: settling not measured"
  let failures = failures + 1
else
  let settle_ns = (fall_end - 100n) * 1e9
  if (rise_end - 1600n) * 1e9 > settle_ns
    let settle_ns = (rise_end - 1600n) * 1e9
  end
  let tau_ns = (fall_tau - 100n) * 1e9
end

* sleep
* The bias cell parks PR at VDDA and stops its own current in sleep.
alter VENB dc = $&vdd_level
alter VSLP dc = 0
alter VSET dc = 0
op
let sleep_ua     = i(VIDD) * 1e6
let sleep_vbl_ua = -i(VVBL) * 1e6

* figures
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "down_mv = $&down_mv"
echo "up_mv = $&up_mv"
echo "vdac0_v = $&vdac0_v"
echo "vdac32_v = $&vdac32_v"
echo "vdac63_v = $&vdac63_v"
echo "vmid_offset_mv = $&vmid_offset_mv"
echo "vbl_share_pct = $&vbl_share_pct"
echo "vbl_ua = $&vbl_ua"
echo "awake_ua = $&awake_ua"
echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"
echo "sleep_ua = $&sleep_ua"
echo "sleep_vbl_ua = $&sleep_vbl_ua"
echo "failures = $&failures"
.endc

.end
