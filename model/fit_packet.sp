* Vieko model fit: charge and energy per toggle of the power path with VOUT held

.param vin_fit=2.4 vout_fit=0.8
.option method=gear reltol=1e-4
* A net left floating (an open capacitor plate) still gets an operating point through rshunt
.option rshunt=1e12

* SUPPLIES
Vvin vin 0 {vin_fit}
Vvdd vdd 0 {vdd}
Vvout vout 0 {vout_fit}

* PHASE AND PWR_EN THROUGH KIT CELLS
* Toggles from a settled parallel state, then at 20, 20, 40, 80 and 150 ns spacing
Vphase phase_src 0 PWL(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 140n 0 140.1n {vdd}
+ 180n {vdd} 180.1n 0 260n 0 260.1n {vdd} 410n {vdd} 410.1n 0)
xbph phase phase_src vdd 0 sg13g2_inv_1
xbpe pwr_en vdd vdd 0 sg13g2_buf_1

* POWER PATH AS IN THE CONVERTER
xnov vdd 0 phase pwr_en p1 p2 nonoverlap
xls1 vdd vin 0 p1 g2 g1 level_shifter wpo=48u wno=24u wpb=32u wnb=24u
xls4 vdd vin 0 p2 g4 nc4 level_shifter wpo=64u wno=32u wpb=2u wnb=1u
xls3 vdd vin 0 p2 g3 nc3 level_shifter wpo=10u wno=24u wpb=2u wnb=1u
xps vin vout 0 g1 g2 g3 g4 power_stage

* WIRE LOADS
xwph phase 0 cparasitic c=20f
xwp1 p1 0 cparasitic c=50f
xwp2 p2 0 cparasitic c=50f
xwg1 g1 0 cparasitic c=100f
xwg2 g2 0 cparasitic c=100f
xwg3 g3 0 cparasitic c=100f
xwg4 g4 0 cparasitic c=100f

.control
save phase vvout#branch vvin#branch vvdd#branch
set wr_singlescale
set wr_vecnames
option numdgt=9
let k = 0
foreach vin 2.0 2.4 3.0
  foreach vout 0.70 0.80 0.90
    alterparam vin_fit = $vin
    alterparam vout_fit = $vout
    reset
    tran 0.1n 560n 0 0.25n
    let iout = vvout#branch
    let ivin = -vvin#branch
    let ivdd = -vvdd#branch
    wrdata packet_{$&k}.txt phase iout ivin ivdd
    echo "point $&k vin $vin vout $vout"
    let k = k + 1
  end
end
rusage time
.endc

.end
