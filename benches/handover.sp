* Vieko handover: regulation at a fixed load with a background slot and its handover

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc

* The first slot starts 75 cycles after PWR_EN instead of at READY, so the handover comes
* 2.8 us into regulation and 1.5 us of settled regulation lie on each side of it
.model vieko_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vieko_cosim.vvp" "+slot_in=75"]

* load switched on with PWR_EN
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

.ic v(vout)=0.8

.control
save vout vin vdd xdut.phase xdut.pwr_en xdut.ring_en xdut.xps.cp xdut.xps.cn xdut.vring
* trtol stays at 1: the step's margin is a few millivolts
tran 0.25n 6u 0 1n
rusage time
let phase = v(xdut.phase)
let pwr_en = v(xdut.pwr_en)
let ring_en = v(xdut.ring_en)
let cp = v(xdut.xps.cp)
let cn = v(xdut.xps.cn)
let vring = v(xdut.vring)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout phase pwr_en ring_en vin vdd cp cn vring
.endc
.end
