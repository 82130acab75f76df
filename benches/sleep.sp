* sleep: power-down current of both supplies
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32

VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     0
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     1.0

.control
save v(hit) v(halfd) i(vdda) i(vddd) v(xch.ready)
op
* Asleep the comparator has no tail current, so CP and CN both sit high and
* only HIT is checked here.
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end

tran 1n 3u 0 20n
meas tran vdda_a avg i(vdda) from=2u to=3u
meas tran vddd_a avg i(vddd) from=2u to=3u
let vdda_sleep_ua = -vdda_a*1e6
let vddd_sleep_ua = -vddd_a*1e6
let current_ua = vdda_sleep_ua + vddd_sleep_ua
print current_ua vdda_sleep_ua vddd_sleep_ua
.endc
.end
