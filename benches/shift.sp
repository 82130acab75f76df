* shift: TEST and READY level shifters to VDDD
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* TEST rises at 0.5 us while asleep, EN rises at 1 us and READY follows
* about 0.7 us later, TEST falls at 3 us and EN falls at 4 us. IN and TP stay
* at the baseline.
VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     PWL(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
VTEST  TESTS 0     PWL(0 0 0.5u 0 0.501u {vdd} 3u {vdd} 3.001u 0)
VTP    STP   0     1.0
VIN    SIN   0     1.0

* -----------------------------------------------------------------------------
* Copy on its own supplies
* -----------------------------------------------------------------------------
* The channel's supplies carry far more than the shifter's leakage, so a copy
* fed from the same TEST pin and READY line, and loaded the same way, gives
* the shifter's own currents. Its loads sit on the fixture's VDDD.
VDDAC  VDDAC 0     {vdd}
VDDDC  VDDDC 0     {vddd}
XCOPY  TEST XCH.READY TESTC READYC VDDAC VDDDC 0 strobe_shift
CTSTC  TESTC  0    10f
CRDYC  READYC 0    10f
XLDTC  TESTC  0 0 VDDD VDDD TESTCB sky130_fd_sc_hd__inv_1
XLDRC  READYC 0 0 VDDD VDDD READYCB sky130_fd_sc_hd__inv_1

.control
save v(hit) v(halfd) v(halfa) v(vddd) v(test) v(xch.ready) v(testd) v(readyd) i(vddac) i(vdddc)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end

tran 1n 5u 0 5n

* Delays, input at half VDDA to output at half VDDD
meas tran t_test_rise   when v(test)=v(halfa) rise=1
meas tran t_testd_rise  when v(testd)=v(halfd) rise=1
meas tran t_test_fall   when v(test)=v(halfa) fall=1
meas tran t_testd_fall  when v(testd)=v(halfd) fall=1
meas tran t_ready_rise  when v(xch.ready)=v(halfa) rise=1
meas tran t_readyd_rise when v(readyd)=v(halfd) rise=1
meas tran t_ready_fall  when v(xch.ready)=v(halfa) fall=1
meas tran t_readyd_fall when v(readyd)=v(halfd) fall=1
let test_rise_ns  = (t_testd_rise - t_test_rise)*1e9
let test_fall_ns  = (t_testd_fall - t_test_fall)*1e9
let ready_rise_ns = (t_readyd_rise - t_ready_rise)*1e9
let ready_fall_ns = (t_readyd_fall - t_ready_fall)*1e9
print test_rise_ns test_fall_ns ready_rise_ns ready_fall_ns

* Levels and static currents, the last 200 ns of each state
meas tran testd_start_v   avg v(testd)  from=0.3u to=0.5u
meas tran readyd_start_v  avg v(readyd) from=0.3u to=0.5u
meas tran vdda_start_a    avg i(vddac)  from=0.3u to=0.5u
meas tran vddd_start_a    avg i(vdddc)  from=0.3u to=0.5u
meas tran testd_test_v    avg v(testd)  from=0.8u to=1u
meas tran readyd_test_v   avg v(readyd) from=0.8u to=1u
meas tran vdda_test_a     avg i(vddac)  from=0.8u to=1u
meas tran vddd_test_a     avg i(vdddc)  from=0.8u to=1u
meas tran testd_awake_v   avg v(testd)  from=2.8u to=3u
meas tran readyd_awake_v  avg v(readyd) from=2.8u to=3u
meas tran vdda_awake_a    avg i(vddac)  from=2.8u to=3u
meas tran vddd_awake_a    avg i(vdddc)  from=2.8u to=3u
meas tran testd_ready_v   avg v(testd)  from=3.8u to=4u
meas tran readyd_ready_v  avg v(readyd) from=3.8u to=4u
meas tran vdda_ready_a    avg i(vddac)  from=3.8u to=4u
meas tran vddd_ready_a    avg i(vdddc)  from=3.8u to=4u
meas tran testd_sleep_v   avg v(testd)  from=4.8u to=5u
meas tran readyd_sleep_v  avg v(readyd) from=4.8u to=5u
meas tran vdda_sleep_a    avg i(vddac)  from=4.8u to=5u
meas tran vddd_sleep_a    avg i(vdddc)  from=4.8u to=5u
meas tran vddd_v          avg v(vddd)   from=0.3u to=5u

* A source's current is negative while it supplies.
foreach state start test awake ready sleep
  let vdda_{$state}_ua = -vdda_{$state}_a*1e6
  let vddd_{$state}_ua = -vddd_{$state}_a*1e6
  print testd_{$state}_v readyd_{$state}_v vdda_{$state}_ua vddd_{$state}_ua
end

* Worst of each kind, over both outputs and every state
let delay_ns = test_rise_ns
foreach name test_fall_ns ready_rise_ns ready_fall_ns
  if $name > delay_ns
    let delay_ns = $name
  end
end
let high_min_v = testd_test_v
foreach name testd_awake_v readyd_awake_v readyd_ready_v
  if $name < high_min_v
    let high_min_v = $name
  end
end
let low_max_v = testd_start_v
foreach name readyd_start_v readyd_test_v testd_ready_v testd_sleep_v readyd_sleep_v
  if $name > low_max_v
    let low_max_v = $name
  end
end
let vdda_static_ua = vdda_start_ua
foreach name vdda_test_ua vdda_awake_ua vdda_ready_ua vdda_sleep_ua
  if $name > vdda_static_ua
    let vdda_static_ua = $name
  end
end
let vddd_static_ua = vddd_start_ua
foreach name vddd_test_ua vddd_awake_ua vddd_ready_ua vddd_sleep_ua
  if $name > vddd_static_ua
    let vddd_static_ua = $name
  end
end
let high_drop_pct = 100*(vddd_v - high_min_v)/vddd_v
let low_rise_pct  = 100*low_max_v/vddd_v
print delay_ns high_drop_pct low_rise_pct vdda_static_ua vddd_static_ua
.endc
.end
