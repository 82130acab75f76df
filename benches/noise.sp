* noise: input-referred noise at the baseline, and the fast gain's flatness
.include ../spice/strobe_channel.spice
.include fixture.spice

.param threshold_mv=20
.param code=32

VTHRS  VTHRS 0     {1.0 + threshold_mv*1m}
VEN    ENS   0     {vdd}
VTEST  TESTS 0     0
VTP    STP   0     1.0
VIN    SIN   0     dc 1.0 ac 1
BTEMP  TEMPC 0     V = temper                  $ the corner's temperature, for kT

.control
op
if v(hit) > v(halfd)
  echo Error: HIT is high before the stimulus
end
if v(xch.xcore.cn) - v(xch.xcore.cp) < 0.2
  echo Error: CN is not 0.2 V above CP before the stimulus
end
* Vectors die with their plot, so what later steps need is kept in variables.
let kt4 = 4*1.380649e-23*(273.15 + v(tempc))
* Each pair device carries 30 uA by design. Its gm is taken as half the
* weak-inversion value I/(n kT/q), n = 1.5, so that the estimate errs high;
* the extracted netlist renames devices, so @m probes are not used.
let gm_pair = 0.5*30e-6/(1.5*1.380649e-23*(273.15 + v(tempc))/1.602177e-19)
let gm_sum = 2/gm_pair
set kt4 = "$&kt4"
set inverse_gm = "$&gm_sum"

* Gain from IN to OP-ON, flat within 2 % from 10 kHz to 5 MHz
ac dec 20 10k 5meg
let gain = abs(v(xch.xcore.op) - v(xch.xcore.on))
meas ac gain_low find gain at=10k
meas ac gain_max max gain
meas ac gain_min min gain
let flatness_pct = 100*max(gain_max - gain_low, gain_low - gain_min)/gain_low
print gain_low flatness_pct
set gain = "$&gain_low"

* Preamp noise at OP-ON, referred to IN
noise v(xch.xcore.op, xch.xcore.on) vin dec 20 1k 100meg
setplot noise2
let preamp_uv = inoise_total*1e6

* Comparator share. ngspice can't give the noise of a latch sitting in one
* state, so it is estimated from its pair's thermal noise, 2 x 4kT x 2/gm
* (the kit's channel-noise factor is close to 2), flat over 1 kHz to
* 100 MHz and divided by the preamp gain.
let density = sqrt($kt4*2*$inverse_gm)
let comparator_uv = density*sqrt(100e6 - 1e3)/$gain*1e6
let noise_uv = sqrt(preamp_uv^2 + comparator_uv^2)
print preamp_uv comparator_uv noise_uv
.endc
.end
