* channel: every mode in a short sequence
.include ../spice/strobe_channel.spice
.include fixture.spice
.include ../build/logic/strobe_counter.spice
.include channel_stimulus.spice

* The counter sits beside the fixture's inverters on HIT, TESTD and READYD.
XCNT   HIT TESTD READYD C0 C1 C2 C3 C4 C5 C6 VDDD 0 strobe_counter

.param code=32

.control
set wr_singlescale
set wr_vecnames
save v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa) v(xch.xcore.cp) v(xch.xcore.cn) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
end

* Steps of up to 1 ns keep the counter's flip-flops in their state. At 2 and
* 5 ns the solver now and then set a flip-flop to its D input while HIT was
* steady, which counted 33 and 91 for 25 HIT pulses in one trial.
tran 1n $&stimulus_end 0 1n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc
.end
