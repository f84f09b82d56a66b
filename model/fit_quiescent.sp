* Vieko model fit: static power of the power path with PWR_EN high and no toggles

.option method=gear reltol=1e-4
* A net left floating (an open capacitor plate) still gets an operating point through rshunt
.option rshunt=1e12

* SUPPLIES
Vvin vin 0 2.0
Vvdd vdd 0 {vdd}
Vvout vout 0 0.8

* PHASE HELD, PWR_EN HIGH
Vstate state 0 0
Bphase phase_src 0 V = v(vdd)*v(state)
xbph phase phase_src vdd 0 sg13g2_inv_1
xbpe pwr_en vdd vdd 0 sg13g2_buf_1

* POWER PATH AS IN THE CONVERTER
xnov vdd 0 phase pwr_en p1 p2 nonoverlap
xls1 vdd vin 0 p1 g2 g1 level_shifter wpo=48u wno=24u wpb=32u wnb=24u
xls4 vdd vin 0 p2 g4 nc4 level_shifter wpo=64u wno=32u wpb=2u wnb=1u
xls3 vdd vin 0 p2 g3 nc3 level_shifter wpo=10u wno=24u wpb=2u wnb=1u
xps vin vout 0 g1 g2 g3 g4 power_stage
xdec vout 0 vout_decap

.control
save vvin#branch vvdd#branch vvout#branch
let ivin = 0
let ivdd = 0
let ivout = 0
* A failed operating point would leave the latches undecided, so the currents are taken from
* a transient after 150 ns.
foreach vin 2.0 2.4 3.0
  foreach state 0 1
    alter vvin dc = $vin
    alter vstate dc = $state
    tran 1n 300n
    meas tran iin avg vvin#branch from=150n to=300n
    meas tran isupply avg vvdd#branch from=150n to=300n
    meas tran iout avg vvout#branch from=150n to=300n
    let ivin = -iin
    let ivdd = -isupply
    let ivout = -iout
    echo "quiescent_point $vin $state $&ivin $&ivdd $&ivout"
  end
end
rusage time
.endc

.end
