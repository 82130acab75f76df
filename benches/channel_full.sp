* channel_full: every mode in a long sequence
.include ../spice/strobe_channel.spice
.include fixture.spice
.include channel_full_stimulus.spice

.param code=32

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

* Steps of up to 5 ns keep every HIT edge within 0.5 ns of 1 ns steps.
tran 1n $&stimulus_end 0 5n
linearize v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
wrdata hits.txt v(sin) v(stp) v(vthrs) v(vbls) v(tests) v(xch.ready) v(hit) v(halfd) v(halfa)
.endc
.end
