* undershoot: IN held under the baseline or at VDDA, then returned
* =============================================================================
* undershoot.sp    false hits and threshold recovery after overload
* =============================================================================
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=5
.param code=32
.param pulsed=1

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Awake from the start. Each overload holds IN for 1 us and returns it to the
* baseline with 1 ns edges; with pulsed set, pulses of twice the setting
* follow 20 ns and 1 us after each return from under the baseline, and 1 us
* after the return from VDDA.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VOVL   SOVL  0     dc 1.0 ac 1 PWL(0 1.0  1.5u 1.0  1.501u 0.95  2.5u 0.95  2.501u 1.0
+                      4u 1.0  4.001u 0.85  5u 0.85  5.001u 1.0
+                      6.5u 1.0  6.501u 0  7.5u 0  7.501u 1.0
+                      9u 1.0  9.001u {vdd}  10u {vdd}  10.001u 1.0)
.func crrc(t) {t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}
BIN    SIN   0     V = V(SOVL) + {pulsed*2*threshold_mv*1m}*(crrc(time-2.521u) + crrc(time-3.501u)
+                    + crrc(time-5.021u) + crrc(time-6.001u) + crrc(time-7.521u) + crrc(time-8.501u)
+                    + crrc(time-11.001u))

.control
set wr_singlescale
set wr_vecnames
save v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa) v(xch.xcore.cp) v(xch.xcore.cn)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
end

* Hits for the pulsed sequence
tran 1n 11.3u 0 1n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)

* Gain at the baseline, for the threshold's movement
alterparam pulsed = 0
reset
save v(xch.xcore.op) v(xch.xcore.on)
op
let idle = v(xch.xcore.op) - v(xch.xcore.on)
set idle = "$&idle"
ac lin 1 10k 10k
let gain_mag = mag(v(xch.xcore.op) - v(xch.xcore.on))
set gain = "$&gain_mag"
print gain_mag

* Threshold after each overload, without pulses: INP less OP-ON's move from
* idle referred to the input, positive when the threshold is raised.
reset
save v(xch.xcore.op) v(xch.xcore.on) v(xch.inp) v(vbl)
tran 1n 11.3u 0 1n
let shift_mv = (v(xch.inp) - v(vbl) - (v(xch.xcore.op) - v(xch.xcore.on) - $idle)/$gain)*1000
let away_mv = abs(shift_mv)
meas tran peak_50 max away_mv from=2.501u to=4u
meas tran peak_150 max away_mv from=5.001u to=6.5u
meas tran peak_0v max away_mv from=7.501u to=9u
meas tran peak_vdda max away_mv from=10.001u to=11.3u
meas tran low_50 min shift_mv from=2.521u to=4u
meas tran low_150 min shift_mv from=5.021u to=6.5u
meas tran low_0v min shift_mv from=7.521u to=9u
meas tran high_vdda max shift_mv from=10.021u to=11.3u
print low_50 low_150 low_0v high_vdda

* Time from the return until the threshold stays within 1 mV
let recovery_50_ns = 0
let recovery_150_ns = 0
let recovery_0v_ns = 0
let recovery_vdda_ns = 0
if peak_50 > 1
  meas tran back_50 when away_mv=1 cross=last from=2.501u to=4u
  let recovery_50_ns = (back_50 - 2.501u)*1e9
end
if peak_150 > 1
  meas tran back_150 when away_mv=1 cross=last from=5.001u to=6.5u
  let recovery_150_ns = (back_150 - 5.001u)*1e9
end
if peak_0v > 1
  meas tran back_0v when away_mv=1 cross=last from=7.501u to=9u
  let recovery_0v_ns = (back_0v - 7.501u)*1e9
end
if peak_vdda > 1
  meas tran back_vdda when away_mv=1 cross=last from=10.001u to=11.3u
  let recovery_vdda_ns = (back_vdda - 10.001u)*1e9
end
let recovery_under_ns = max(max(recovery_50_ns, recovery_150_ns), recovery_0v_ns)
print recovery_50_ns recovery_150_ns recovery_0v_ns recovery_vdda_ns recovery_under_ns
.endc
.end
