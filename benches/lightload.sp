* Vieko light load: 0.1 mA from PWR_EN, VOUT precharged

.param ten=0.1u
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

* The flying capacitor starts at its parallel-state voltage, so PWR_EN adds no packet and the
* first toggle comes about 0.6 us after it. At 0.1 mA one toggle comes every 2.3 to 2.5 us at
* tt, and 12 us hold the four toggles of two whole periods.
.ic v(vout)=0.8 v(xdut.xps.cp)=0.8 v(xdut.xps.cn)=0

.control
save vout vin vdd ready xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch
* The power judged here moves by less than a thousandth of its margin at trtol 7 on the open-loop
* pieces (Integration tolerance).
set xtrtol=7
tran 0.25n 12u 0 1n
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
