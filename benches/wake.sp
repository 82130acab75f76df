* wake: enable to READY and to a threshold settled within 1 mV
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=50
.param code=0

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* EN rises at 0.5 us with IN at the baseline. At 3.5 us IN steps up by 2 mV,
* which gives the small-signal gain that refers OP-ON back to the input.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     PWL(0 0 0.5u 0 0.501u {vdd})
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     PWL(0 1.0 3.5u 1.0 3.501u 1.002)

.control
save v(hit) v(halfd) v(halfa) v(en) v(xch.ready) v(xch.xcore.op) v(xch.xcore.on) v(xch.xcore.cp) v(xch.xcore.cn) v(vdda)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end

* Vectors die with their plot, so the worst values are carried as variables.
set ready_worst = 0
set settle_worst = 0
foreach trim 0 32 63
  alterparam code = $trim
  reset
  * A reset clears the save list.
  save v(hit) v(halfd) v(halfa) v(en) v(xch.ready) v(xch.xcore.op) v(xch.xcore.on) v(xch.xcore.cp) v(xch.xcore.cn) v(vdda)
  tran 1n 4u 0 5n
  let d = v(xch.xcore.op) - v(xch.xcore.on)
  meas tran d_final avg d from=3.3u to=3.5u
  meas tran d_step avg d from=3.8u to=4u
  let gain = (d_step - d_final)/2m
  let error_mv = 1000*abs(d - d_final)/gain
  meas tran t_en when v(en)=v(halfa) rise=1
  meas tran t_ready when v(xch.ready)=v(halfa) rise=1
  meas tran t_settle when error_mv=1 cross=last from=0.5u to=3.5u
  meas tran cp_end avg v(xch.xcore.cp) from=3.3u to=3.5u
  meas tran cn_end avg v(xch.xcore.cn) from=3.3u to=3.5u
  if cn_end - cp_end < 0.2
    echo Error: CN is not 0.2 V above CP after waking
  end
  let ready_us = (t_ready - t_en)*1e6
  let settle_us = (t_settle - t_en)*1e6
  print ready_us settle_us
  if ready_us > $ready_worst
    set ready_worst = "$&ready_us"
  end
  if settle_us > $settle_worst
    set settle_worst = "$&settle_us"
  end
end
set wake = $ready_worst
if $settle_worst > $ready_worst
  set wake = $settle_worst
end
echo "ready_worst_us = $ready_worst"
echo "settle_worst_us = $settle_worst"
echo "wake_us = $wake"
.endc
.end
