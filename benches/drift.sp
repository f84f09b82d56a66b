* Vieko drift: a stored cold code held hot, then the first background slot and its handover

* The command completes this deck with the temperature, the code deposited into core A and the
* VOUT precharge, and gives the logic's model its plusargs: the stored code skips the start-up
* sum on VREF and the first slot starts at PWR_EN.
* EN rises at 20 ns, not the fixture's 0.1 us, because the run is held to 8 CPU minutes
.param ten=20n iload=4m
.include $ROOT/circuits/vieko.sp
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic.inc

* load switched on with PWR_EN
Bload_a load_a 0 V = {iload} * 0.5 * (1 + tanh(40 * (v(xdut.pwr_en) - {vdd / 2})))

* PWR_EN comes near 0.41 us and the handover 67 cycles later, near 1.75 us. The run ends
* 2.35 us after it, which the 1.5 us mean after the handover needs, with 0.8 us to settle.
.control
save vout xdut.phase xdut.pwr_en xdut.ring_en xdut.ring_en_b xdut.sel_b
* trtol stays at 1: the row's margin is a few millivolts
tran 0.25n 4.1u 0 1n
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
