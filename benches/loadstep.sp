* Vieko load step: 0.5 to 4 mA and back in 10 ns, VOUT precharged

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* LOAD PROFILE
* 0.5 mA from PWR_EN. Each step starts 1 ns after a rising CLK edge, just after the
* logic has sampled the ring, so the first cycle of the step is seen one cycle late.
Vprofile profile 0 PWL(0 0.5m 3.011u 0.5m 3.021u 4m 5.511u 4m 5.521u 0.5m)
Bload_a load_a 0 V = v(profile) * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

.ic v(vout)=0.8

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch
* trtol stays at 1: at 3 the count's change exceeds a tenth of the droop row's margin
tran 0.25n 8u 0 1n
rusage time

let phase = v(xdut.phase)
let pwr_en = v(xdut.pwr_en)
let sel = v(xdut.sel)
let cp = v(xdut.xps.cp)
let cn = v(xdut.xps.cn)
let vring = v(xdut.vring)
let pvin = -v(vin_src) * vvin#branch
let pvdd = -v(vdd_src) * vvdd#branch
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout phase pwr_en ready sel iload pvin pvdd vin vdd cp cn vring
.endc
.end
