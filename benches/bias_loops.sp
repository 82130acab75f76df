strobe_bias loop settling after enable and supply steps
* =============================================================================
* bias_loops.sp    bias loop overshoot and settling, enable and VDDA steps
* =============================================================================

.include ../spice/strobe_bias.spice

.param t_en   = 0.2u
.param t_up   = 1.5u
.param t_dn   = 3u
.param t_stop = 4.5u
.csparam t_en   = {t_en}
.csparam t_up   = {t_up}
.csparam t_dn   = {t_dn}
.csparam t_stop = {t_stop}

* -----------------------------------------------------------------------------
* Supplies and enable
* -----------------------------------------------------------------------------

* VDDA steps 100 mV up in 1 ns and back, so every settled value is taken at
* the corner's own supply or above it
VDDA  vdda   0  pwl(0 {vdd} {t_up} {vdd} {t_up+1n} {vdd+0.1} {t_dn} {vdd+0.1} {t_dn+1n} {vdd})
VEN   en_src 0  pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
REN   en_src en 500

* -----------------------------------------------------------------------------
* Cell
* -----------------------------------------------------------------------------

XDUT en nb pb pr ready enb vdda 0 strobe_bias

* -----------------------------------------------------------------------------
* Line loads
* -----------------------------------------------------------------------------

* Each measured unit returns its current through its own 0 V source on the
* grounded side, where no junction on the stepped supply adds charging current.

* 39 NB units lumped as one device of the same area, plus the measured unit
XLN  vdda  nb  0    0    sky130_fd_pr__nfet_01v8 W=78 L=1 ad=22.6 as=22.6 pd=156.6 ps=156.6
Cwnb nb    0   0.2p   $ estimated wire load
VUN  uns   0   0
XUN  vdda  nb  uns  0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 PB units lumped, plus the measured unit into a diode
XLP  lpd   pb  vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLPD lpd   lpd 0    0    sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Cwpb pb    0   50f   $ estimated wire load
XUP  upd   pb  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VUP  ups   0   0
XUPD upd   upd ups  0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one PR unit, plus the measured unit into a diode
XLR  lrd   pr  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLRD lrd   lrd 0    0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwpr pr    0   30f   $ estimated wire load
XUR  urd   pr  vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VUR  urs   0   0
XURD urd   urd urs  0    sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY into a NAND input, ENB into the DAC's switch gates
XRDN rdo   ready 0    0    sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRDP rdo   ready vdda vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cwrd ready 0   15f   $ estimated wire load
XEBN ebo   enb 0    0    sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cweb enb   0   3f   $ estimated wire load

.control
save i(VUN) i(VUP) i(VUR)
tran 0.5n $&t_stop 0 0.5n

* unit currents, positive out of the unit's grounded side
let inb = i(VUN)
let ipb = i(VUP)
let ipr = i(VUR)

* event windows: EN rising, VDDA up, VDDA down
let start = vector(3)
let stop  = vector(3)
let start[0] = t_en
let start[1] = t_up
let start[2] = t_dn
let stop[0]  = t_up
let stop[1]  = t_dn
let stop[2]  = t_stop

* Per line and event: the settled value over the window's last 0.1 us, the
* largest excursion from it in % of it, and the last exit from the 1 % band.
* After EN only the excursion above counts, since the current rises from zero.
* Braces join a loop variable to the text after it but work on the left of
* let only, so the measures are named end_nbenable and so on.
let failures = 0
let index = 0
foreach event enable up down
  let from = start[index]
  let to   = stop[index]
  let settled_from = to - 0.1u
  foreach line nb pb pr
    let end_$line$event = -1
    let max_$line$event = -1
    let min_$line$event = -1
    meas tran end_$line$event avg i$line from=$&settled_from to=$&to
    meas tran max_$line$event max i$line from=$&from to=$&to
    meas tran min_$line$event min i$line from=$&from to=$&to
    if end_$line$event <= 0 | max_$line$event <= 0
      echo "failed measure: $line $event"
      let failures = failures + 1
      let end_$line$event = 1
    end
    let excursion = max_$line$event/end_$line$event - 1
    let below = 1 - min_$line$event/end_$line$event
    if index > 0 & below > excursion
      let excursion = below
    end
    let error = abs(i$line/end_$line$event - 1)
    let exit_$line$event = from
    if index = 0 | excursion > 0.01
      let exit_$line$event = -1
      meas tran exit_$line$event when error=0.01 cross=last from=$&from to=$&to
      if exit_$line$event < 0
        echo "failed measure: $line $event settling"
        let failures = failures + 1
      end
    end
    let {$line}_{$event}_overshoot_pct = 100*excursion
    let {$line}_{$event}_settling_us   = 1e6*(exit_$line$event - from)
  end
  let index = index + 1
end

* worst of each loop: the core sets NB and PB, the Vsg-over-R loop joins PR
let core_overshoot_pct = 0
let core_settling_us   = 0
let ctat_overshoot_pct = 0
let ctat_settling_us   = 0
foreach value nb_enable_overshoot_pct nb_up_overshoot_pct nb_down_overshoot_pct pb_enable_overshoot_pct pb_up_overshoot_pct pb_down_overshoot_pct
  if $value > core_overshoot_pct
    let core_overshoot_pct = $value
  end
end
foreach value nb_enable_settling_us nb_up_settling_us nb_down_settling_us pb_enable_settling_us pb_up_settling_us pb_down_settling_us
  if $value > core_settling_us
    let core_settling_us = $value
  end
end
foreach value pr_enable_overshoot_pct pr_up_overshoot_pct pr_down_overshoot_pct
  if $value > ctat_overshoot_pct
    let ctat_overshoot_pct = $value
  end
end
foreach value pr_enable_settling_us pr_up_settling_us pr_down_settling_us
  if $value > ctat_settling_us
    let ctat_settling_us = $value
  end
end
if failures > 0
  let core_overshoot_pct = 999
  let core_settling_us   = 99
  let ctat_overshoot_pct = 999
  let ctat_settling_us   = 99
end

* figures
print nb_enable_overshoot_pct nb_up_overshoot_pct nb_down_overshoot_pct
print pb_enable_overshoot_pct pb_up_overshoot_pct pb_down_overshoot_pct
print pr_enable_overshoot_pct pr_up_overshoot_pct pr_down_overshoot_pct
print nb_enable_settling_us nb_up_settling_us nb_down_settling_us
print pb_enable_settling_us pb_up_settling_us pb_down_settling_us
print pr_enable_settling_us pr_up_settling_us pr_down_settling_us
print core_overshoot_pct core_settling_us ctat_overshoot_pct ctat_settling_us failures

.endc
.end
