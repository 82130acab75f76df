* hysteresis: rising minus falling trip from a slow triangle
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32
.param phase=0
.param trip=1.0

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Phase 0 finds the rising trip with a ramp of 40 mV/us from 45 mV below the
* setting, wide enough for an untrimmed sample. Phase 1 starts 8 mV below
* that trip, outside the hysteresis window, and runs a triangle of 2.5 mV/us
* around it, because the comparator is slow at the tiny overdrive of a slow
* ramp and each trip reads late by the slope times that delay.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     PWL(0      {phase ? trip-0.008 : 0.955+threshold_mv*1m}
+                        50n    {phase ? trip-0.008 : 0.955+threshold_mv*1m}
+                        175n   {phase ? trip-0.003 : 0.960+threshold_mv*1m}
+                        2.175u {phase ? trip+0.002 : 1.040+threshold_mv*1m}
+                        7.775u {phase ? trip-0.012 : 1.040+threshold_mv*1m})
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
tran 2n 2.2u 0 5n
meas tran trip_coarse find v(in) when v(hit)=v(halfd) rise=1

* Vectors die with their plot, so the trip is carried on as a variable.
set trip_volts = "$&trip_coarse"
alterparam trip = $trip_volts
alterparam phase = 1
reset
* A reset clears the save list and every stop.
save v(in) v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the triangle
end
stop when time > 2.175u when v(hit) < v(halfd)
tran 2n 7.775u 0 5n
meas tran trip_rise find v(in) when v(hit)=v(halfd) rise=1
meas tran trip_fall find v(in) when v(hit)=v(halfd) fall=1
let hysteresis_mv = (trip_rise - trip_fall)*1000
let trip_error_mv = (trip_rise - 1.0)*1000 - threshold
let release_mv = (trip_fall - 1.0)*1000
print hysteresis_mv trip_error_mv release_mv
.endc
.end
