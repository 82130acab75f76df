* delay: crossing to HIT at 10 mV overdrive
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32
.param phase=0
.param trip=1.0

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Phase 0 finds the rising trip with a ramp of 20 mV/us. Phase 1 steps from
* 50 mV below it to 10 mV above it and back, with 1 ns edges.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     PWL(0      {phase ? trip-0.05 : 0.99+threshold_mv*1m}
+                        50n    {phase ? trip-0.05 : 0.99+threshold_mv*1m}
+                        51n    {phase ? trip+0.01 : 0.99+threshold_mv*1m}
+                        250n   {phase ? trip+0.01 : 0.994+threshold_mv*1m}
+                        251n   {phase ? trip-0.05 : 0.994+threshold_mv*1m}
+                        450n   {phase ? trip-0.05 : 0.998+threshold_mv*1m}
+                        451n   {phase ? trip+0.01 : 0.998+threshold_mv*1m}
+                        1.05u  {phase ? trip+0.01 : 1.01+threshold_mv*1m})
.csparam threshold = {threshold_mv}

.control
save v(in) v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
end

* Each transient stops at the last HIT edge that it measures.
stop when v(hit) > v(halfd)
tran 1n 1.05u 0 5n
meas tran trip_rise find v(in) when v(hit)=v(halfd) rise=1
let trip_error_mv = (trip_rise - 1.0)*1000 - threshold
print trip_error_mv

* Vectors die with their plot, so the trip is carried on as a variable.
set trip_volts = "$&trip_rise"
alterparam trip = $trip_volts
alterparam phase = 1
reset
* A reset clears the save list and every stop.
save v(in) v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the step
end
stop when time > 451n when v(hit) > v(halfd)
tran 0.05n 650n 0 0.1n
meas tran t_in1 when v(in)=$trip_volts rise=1
meas tran t_hit1 when v(hit)=v(halfd) rise=1
meas tran t_in2 when v(in)=$trip_volts rise=2
meas tran t_hit2 when v(hit)=v(halfd) rise=2
let delay_ns = max(t_hit1 - t_in1, t_hit2 - t_in2)*1e9
print delay_ns
.endc
.end
