* Vieko converter fixture shared by the whole-converter benches
* Each bench drives node load_a with the load current in amperes and includes the logic's
* model, benches/logic.inc or one of its own with stored state.

* SOLVER
* With every switch open the flying capacitor's top plate CP has no DC path but the off
* switches' leakage, and at tt and -40 C that was too little for the operating point (gmin and
* source stepping failed). The silicon needs none, because the first toggle after PWR_EN is
* parallel whatever CP holds, so the solver gets 1 Tohm from every node instead, 1 pA at 1 V.
.option rshunt=1e12

* SUPPLIES
Vvin vin_src 0 {vin}
Rvin vin_src vin_pkg 0.2
Lvin vin_pkg vin 1n
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvref vref_src 0 {vref}
Rvref vref_src vref 100

* CLOCK AND ENABLE
* The bench's own buffers sit on a separate rail, so they do not count in the converter's power.
Vbench bench_rail 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Xclk clk clk_src bench_rail 0 sg13g2_buf_1
Ven en_src 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
Xen en en_src bench_rail 0 sg13g2_buf_1

* CONVERTER
Xdut vin vdd 0 vref clk en vout ready vieko

* LOAD
* The sink falls linearly to zero below 0.5 V, so a start from 0 V means something.
Bload vout 0 I = v(load_a) * min(1, max(0, v(vout) / 0.5))
Biload iload 0 V = v(load_a) * min(1, max(0, v(vout) / 0.5))
