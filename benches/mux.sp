strobe_mux bench: on-resistance, select glitch, edges, feedthrough, static current
* =============================================================================
* mux.sp             input mux on-resistance, select glitch and edges
* =============================================================================

.include ../spice/strobe_mux.spice

* =============================================================================
* Supplies and sources
* =============================================================================

.csparam vdd_level = {vdd}

* The mux has its own supply so that its static current leaves out the load bias.
VSUP  vdda     0    {vdd}
VMUX  vdda_mux 0    {vdd}

* inputs on the 1.0 V baseline through 1 kOhm
* IN selected: IN edge at 20 ns, 10 ns TP pulse at 100 ns. TEST rises at 200 ns.
* TP selected: TP edge at 720 ns, 10 ns IN pulse at 800 ns. TEST falls at 900 ns.
VIN   insrc   0     dc 1.0 pwl(0 1.0 20n 1.0 21n 1.5 60n 1.5 61n 1.0 800n 1.0 801n 1.5 810n 1.5 811n 1.0)
VTP   tpsrc   0     dc 1.0 pwl(0 1.0 100n 1.0 101n 1.5 110n 1.5 111n 1.0 720n 1.0 721n 1.5 760n 1.5 761n 1.0)
RIN   insrc   in    1k
RTP   tpsrc   tp    1k

VTEST testsrc 0     dc 0 pwl(0 0 200n 0 201n {vdd} 900n {vdd} 901n 0)
RTEST testsrc test  100

* test current out of INP for the on-resistance
IRON  inp     0     dc 0

* =============================================================================
* Device under test and its load
* =============================================================================

XDUT in tp test inp vdda_mux 0 strobe_mux

* preamp input pair device, about 100 fF a gate
XLOAD load  inp   deg   0    sky130_fd_pr__nfet_01v8_lvt W=18 L=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XRDEG deg   0     0     sky130_fd_pr__res_high_po_0p35 L=18.6
XRLD  vdda  load  0     sky130_fd_pr__res_high_po_0p35 L=38.7

.save v(in) v(tp) v(inp) i(VMUX) v(xdut.gnin) v(xdut.gpin) v(xdut.gntp) v(xdut.gptp)

.control
set noaskquit

* =============================================================================
* Static
* =============================================================================

* results, kept in the constant plot
let failures       = 0
let ron_in_1v0     = -1
let ron_in_1v5     = -1
let ron_tp_1v0     = -1
let ron_tp_1v5     = -1
let ron_in_max     = 0
let ron_tp_max     = 0
let sleep_ua       = 0
let glitch_mv      = 0
let glitch_ns      = 0
let feedthrough_mv = 0
let select_ns      = 0
let delay_in_ns    = -1
let delay_tp_ns    = -1
let rise_in_ns     = -1
let rise_tp_ns     = -1
let probe          = 20e-6
let level          = 0.95
let point          = 0
let ron            = 0

* static current, either select; the mux has no power-down, so this is its sleep current
op
let sleep_ua = abs(i(VMUX)) * 1e6
alter VTEST dc = $&vdd_level
op
if abs(i(VMUX)) * 1e6 > sleep_ua
  let sleep_ua = abs(i(VMUX)) * 1e6
end

* on-resistance, TP selected, 0.95 to 1.55 V
alter IRON dc = $&probe
let point = 0
while point < 13
  let level = 0.95 + point * 0.05
  alter VTP dc = $&level
  op
  let ron = (v(tp) - v(inp)) / probe
  if ron > ron_tp_max
    let ron_tp_max = ron
  end
  if point = 1
    let ron_tp_1v0 = ron
  end
  if point = 11
    let ron_tp_1v5 = ron
  end
  let point = point + 1
end
alter VTP dc = 1.0

* on-resistance, IN selected
alter VTEST dc = 0
let point = 0
while point < 13
  let level = 0.95 + point * 0.05
  alter VIN dc = $&level
  op
  let ron = (v(in) - v(inp)) / probe
  if ron > ron_in_max
    let ron_in_max = ron
  end
  if point = 1
    let ron_in_1v0 = ron
  end
  if point = 11
    let ron_in_1v5 = ron
  end
  let point = point + 1
end
alter VIN dc = 1.0
alter IRON dc = 0

* =============================================================================
* Transient from the baseline
* =============================================================================

tran 0.02n 1400n

* IN path edge
let in_mid = -1
let inp_mid = -1
let inp_low = -1
let inp_high = -1
meas tran in_mid   when v(in)  = 1.25 rise = 1 from = 15n to = 50n
meas tran inp_mid  when v(inp) = 1.25 rise = 1 from = 15n to = 50n
meas tran inp_low  when v(inp) = 1.05 rise = 1 from = 15n to = 50n
meas tran inp_high when v(inp) = 1.45 rise = 1 from = 15n to = 50n
if in_mid < 0 | inp_mid < 0 | inp_low < 0 | inp_high < 0
  echo "error: IN path edge not measured"
  let failures = failures + 1
else
  let delay_in_ns = (inp_mid - in_mid) * 1e9
  let rise_in_ns  = (inp_high - inp_low) * 1e9
end

* TP path edge
let tp_mid = -1
let inp_mid = -1
let inp_low = -1
let inp_high = -1
meas tran tp_mid   when v(tp)  = 1.25 rise = 1 from = 715n to = 750n
meas tran inp_mid  when v(inp) = 1.25 rise = 1 from = 715n to = 750n
meas tran inp_low  when v(inp) = 1.05 rise = 1 from = 715n to = 750n
meas tran inp_high when v(inp) = 1.45 rise = 1 from = 715n to = 750n
if tp_mid < 0 | inp_mid < 0 | inp_low < 0 | inp_high < 0
  echo "error: TP path edge not measured"
  let failures = failures + 1
else
  let delay_tp_ns = (inp_mid - tp_mid) * 1e9
  let rise_tp_ns  = (inp_high - inp_low) * 1e9
end

* feedthrough of the deselected input, TP at 100 ns and IN at 800 ns
let deviation = abs(v(inp) - 1.0) * 1000
let pass = 0
while pass < 2
  let t_from = 95n + pass * 700n
  let t_to = 150n + pass * 700n
  let feed = -1
  meas tran feed max deviation from = $&t_from to = $&t_to
  if feed < 0
    echo "error: feedthrough not measured"
    let failures = failures + 1
  end
  if feed > feedthrough_mv
    let feedthrough_mv = feed
  end
  let pass = pass + 1
end

* select glitch, TEST rising at 200 ns and falling at 900 ns, both inputs on the baseline
* glitch_ns runs from the first crossing of 1 mV to the last one in the window.
let pass = 0
while pass < 2
  let t_from = 195n + pass * 700n
  let t_to = 700n + pass * 700n
  let peak = -1
  meas tran peak max deviation from = $&t_from to = $&t_to
  if peak < 0
    echo "error: glitch not measured"
    let failures = failures + 1
  end
  if peak > glitch_mv
    let glitch_mv = peak
  end
  let width = 0
  if peak > 1
    let glitch_start = -1
    let glitch_end = -1
    meas tran glitch_start when deviation = 1 rise = 1    from = $&t_from to = $&t_to
    meas tran glitch_end   when deviation = 1 fall = last from = $&t_from to = $&t_to
    if glitch_start < 0
      echo "error: glitch start not measured"
      let failures = failures + 1
    else
      if glitch_end < glitch_start
        let glitch_end = t_to
      end
      let width = (glitch_end - glitch_start) * 1e9
    end
  end
  if width > glitch_ns
    let glitch_ns = width
  end
  let pass = pass + 1
end

* select settling, TEST edge to all four gate lines within 10 % of their rails
let low_line = 0.1 * vdd_level
let high_line = 0.9 * vdd_level
let pass = 0
while pass < 2
  let t_edge = 200.5n + pass * 700n
  let t_to = 700n + pass * 700n
  let settle_nin = -1
  let settle_pin = -1
  let settle_ntp = -1
  let settle_ptp = -1
  if pass = 0
    meas tran settle_nin when v(xdut.gnin) = $&low_line  fall = 1 from = $&t_edge to = $&t_to
    meas tran settle_pin when v(xdut.gpin) = $&high_line rise = 1 from = $&t_edge to = $&t_to
    meas tran settle_ntp when v(xdut.gntp) = $&high_line rise = 1 from = $&t_edge to = $&t_to
    meas tran settle_ptp when v(xdut.gptp) = $&low_line  fall = 1 from = $&t_edge to = $&t_to
  else
    meas tran settle_nin when v(xdut.gnin) = $&high_line rise = 1 from = $&t_edge to = $&t_to
    meas tran settle_pin when v(xdut.gpin) = $&low_line  fall = 1 from = $&t_edge to = $&t_to
    meas tran settle_ntp when v(xdut.gntp) = $&low_line  fall = 1 from = $&t_edge to = $&t_to
    meas tran settle_ptp when v(xdut.gptp) = $&high_line rise = 1 from = $&t_edge to = $&t_to
  end
  if settle_nin < 0 | settle_pin < 0 | settle_ntp < 0 | settle_ptp < 0
    echo "error: select settling not measured"
    let failures = failures + 1
  else
    let settle = max(max(settle_nin, settle_pin), max(settle_ntp, settle_ptp))
    if (settle - t_edge) * 1e9 > select_ns
      let select_ns = (settle - t_edge) * 1e9
    end
  end
  let pass = pass + 1
end

* =============================================================================
* Figures
* =============================================================================

echo "ron_in_1v0 = $&ron_in_1v0"
echo "ron_in_1v5 = $&ron_in_1v5"
echo "ron_tp_1v0 = $&ron_tp_1v0"
echo "ron_tp_1v5 = $&ron_tp_1v5"
echo "ron_in_max = $&ron_in_max"
echo "ron_tp_max = $&ron_tp_max"
echo "glitch_mv = $&glitch_mv"
echo "glitch_ns = $&glitch_ns"
echo "feedthrough_mv = $&feedthrough_mv"
echo "delay_in_ns = $&delay_in_ns"
echo "rise_in_ns = $&rise_in_ns"
echo "delay_tp_ns = $&delay_tp_ns"
echo "rise_tp_ns = $&rise_tp_ns"
echo "select_ns = $&select_ns"
echo "sleep_ua = $&sleep_ua"
echo "failures = $&failures"
.endc

.end
