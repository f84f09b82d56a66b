* Vieko drift: a stored cold code held hot, then the first background slot and its handover

* The command completes this deck with the temperature, the code deposited into core A and the
* VOUT precharge, and gives the logic's model its plusargs.
.param ten=0.1u iload=4m
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc

* load switched on with PWR_EN
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

* PWR_EN comes near 1.47 us and the handover 67 cycles later, near 2.81 us, so the run ends
* about 2.1 us after it.
.control
save vout xdut.phase xdut.pwr_en xdut.ring_en xdut.ring_en_b xdut.sel_b
tran 0.25n 4.9u 0 1n
rusage time
let phase = v(xdut.phase)
let pwr_en = v(xdut.pwr_en)
let ring_en = v(xdut.ring_en)
let ring_en_b = v(xdut.ring_en_b)
let sel_b = v(xdut.sel_b)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt vout phase pwr_en ring_en ring_en_b sel_b
.endc
.end
