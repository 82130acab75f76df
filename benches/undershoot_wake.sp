* undershoot_wake: IN held at 0 V while the channel wakes
* =============================================================================
* undershoot_wake.sp    false hits when IN returns from 0 V around READY
* =============================================================================
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=5
.param code=32

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Five wakes from sleep. IN falls to 0 V while the channel sleeps and is held
* there as EN rises; it returns to the baseline 0.65, 0.80, 0.90, 1.00 and
* 1.10 us after EN, which puts a return on each side of READY (0.70 to
* 0.90 us after EN over the corners). Each return is followed 0.5 us later by
* a pulse of twice the setting, and EN falls 0.3 us after the pulse. Edges
* take 1 ns.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     PWL(0 0  1u 0  1.001u {vdd}  2.45u {vdd}  2.451u 0
+                      3.45u 0  3.451u {vdd}  5.05u {vdd}  5.051u 0
+                      6.05u 0  6.051u {vdd}  7.75u {vdd}  7.751u 0
+                      8.75u 0  8.751u {vdd}  10.55u {vdd}  10.551u 0
+                      11.55u 0  11.551u {vdd})
VTEST  TESTS 0     0
VTP    STP   0     1.0
VOVL   SOVL  0     PWL(0 0  1.65u 0  1.651u 1.0
+                      2.5u 1.0  2.501u 0  4.251u 0  4.252u 1.0
+                      5.1u 1.0  5.101u 0  6.951u 0  6.952u 1.0
+                      7.8u 1.0  7.801u 0  9.751u 0  9.752u 1.0
+                      10.6u 1.0  10.601u 0  12.651u 0  12.652u 1.0)
.func crrc(t) {t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}
BIN    SIN   0     V = V(SOVL) + {2*threshold_mv*1m}*(crrc(time-2.152u) + crrc(time-4.752u)
+                    + crrc(time-7.452u) + crrc(time-10.252u) + crrc(time-13.152u))

.control
set wr_singlescale
set wr_vecnames
save v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end

tran 1n 13.6u 0 1n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
.endc
.end
