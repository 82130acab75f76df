* pulses: CR-RC pulses of 1.25 to 10 times the setting on a held baseline
* =============================================================================
* pulses.sp    HIT count for pulses at any threshold setting
* =============================================================================
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=5
.param code=32

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Awake from the start, with the first pulse after READY. The shaper sits on
* the baseline between pulses. The last pulse follows the largest by 0.3 us.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
.func crrc(t) {t > 0 ? (t/3e-08)*exp(1 - t/3e-08) : 0}
BIN    SIN   0     V = 1.0 + {threshold_mv*1m}*(1.25*crrc(time-1.5u) + 1.5*crrc(time-2.5u) + 2*crrc(time-3.5u)
+                    + 3*crrc(time-4.5u) + 5*crrc(time-5.5u) + 10*crrc(time-6.5u) + 1.25*crrc(time-6.8u))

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

tran 1n 8u 0 1n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
.endc
.end
