* Vieko start-up run shared by the start-up benches
Vload_a load_a 0 {iload}
* time as a voltage, for the stop condition
Vclock now 0 PWL(0 0 20u 20u)

* READY seen through 3 ns. A stop in the middle of a bridge edge left the solver unable to
* resume (fast, VIN 2.0 V, 4 mA), and about 2 ns after the clock edge every bridge has settled.
Rready ready ready_seen 3k
Cready ready_seen 0 1p

.ic v(vout)=0

.control
save vout vin vdd ready ready_seen now xdut.phase xdut.pwr_en xdut.sel iload xdut.xps.cp xdut.xps.cn xdut.vring vin_src vdd_src vvin#branch vvdd#branch

* READY is held once set, so the run ends 1 us after it rises, or at 12.1 us if it never does;
* the last centred 1.5 us mean of VOUT then lies past READY
stop when v(ready_seen) > 0.6
* trtol stays at 1, because the CN dip and the thick-oxide peak are sub-nanosecond extremes
tran 0.25n 12.1u 0 1n
let t_ready = v(now)[length(v(now)) - 1]
let t_end = t_ready + 1u
delete all
stop when v(now) > $&t_end
resume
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
