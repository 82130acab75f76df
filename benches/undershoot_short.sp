* undershoot_short: short holds of IN under the baseline
* =============================================================================
* undershoot_short.sp    false hits after undershoots of 20 to 80 ns
* =============================================================================
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=5
.param code=32

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Awake from the start. IN falls to 0 V for 20, 40 and 80 ns and to 150 mV
* under the baseline for 40 and 100 ns, each time with 1 ns edges, and every
* return is followed 1 us later by a pulse of twice the setting.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VOVL   SOVL  0     PWL(0 1.0  1.5u 1.0  1.501u 0  1.521u 0  1.522u 1.0
+                      3u 1.0  3.001u 0  3.041u 0  3.042u 1.0
+                      4.5u 1.0  4.501u 0  4.581u 0  4.582u 1.0
+                      6u 1.0  6.001u 0.85  6.041u 0.85  6.042u 1.0
+                      7.5u 1.0  7.501u 0.85  7.601u 0.85  7.602u 1.0)
.func crrc(t) {t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}
BIN    SIN   0     V = V(SOVL) + {2*threshold_mv*1m}*(crrc(time-2.522u) + crrc(time-4.042u)
+                    + crrc(time-5.582u) + crrc(time-7.042u) + crrc(time-8.602u))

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

tran 1n 9.1u 0 1n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
.endc
.end
