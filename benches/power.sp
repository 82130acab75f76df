* power: analog supply power, awake at the baseline
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32

VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     1.0

.control
save v(hit) v(halfd) v(xch.xcore.cp) v(xch.xcore.cn) i(vdda) i(vddd) v(vdda)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
end

* Idle current from a transient, since a latch can sit anywhere in an .op.
tran 1n 2u 0 20n
meas tran vdda_ua avg i(vdda) from=1u to=2u
meas tran vddd_ua avg i(vddd) from=1u to=2u
meas tran vdda_v avg v(vdda) from=1u to=2u
let power_uw = -vdda_ua*vdda_v*1e6
let vdda_current_ua = -vdda_ua*1e6
let vddd_current_ua = -vddd_ua*1e6
print power_uw vdda_current_ua vddd_current_ua
.endc
.end
