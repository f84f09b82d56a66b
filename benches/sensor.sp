* Vieko sensor core: ring frequency, count step and calibrated threshold error

.param vout_mv=800 selref=1
.option method=gear reltol=1e-4

* SUPPLIES
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 1
Vvddring vddring_src 0 {vdd}
Rvddring vddring_src vddring 1
Vvref vref_src 0 {vref}
Rvref vref_src vref 100
Vvout vout_src 0 {vout_mv*1e-3}
Rvout vout_src vout 1

* SEL AND EN
* SEL starts on VREF and moves to VOUT at 4 ns, except in the calibration run
Vsel sel_src 0 PWL(0 {vdd} 4n {vdd} 4.1n {selref*vdd})
Xsel sel sel_src vdd 0 sg13g2_buf_1
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd})
Xen en en_src vdd 0 sg13g2_buf_1

* SENSOR CORE
Xmux vdd 0 vref vout sel vring sense_mux
Xring vddring 0 vring en ring ring
Xload ring_load ring vdd 0 sg13g2_inv_1

.control
save ring vring vref_src vdd vvref#branch vvddring#branch

* Results live in the constants plot, because every tran makes a new current plot.
setplot const
let window = 160e-9
let periods = 10
let volts = vector(6)
let counts = vector(6)
let goals = vector(2)
let crossings = vector(2)
let half = 0
let vref_v = 0
let i_vref = 0
let settle = 30e-9
let count_low = 0
let mux_settle_ns = 0
let i_off = 0
let p_ring = 0
let monotonic = 1
let span = 0
let run = 0
let count = 0
let k = 0
let j = 0
let n = 0
let va = 0
let ca = 0
let vb = 0
let cb = 0
let vx = 0
let mvx = 0

* Count from VREF at tt without mismatch on the extracted core (signoff sim, sensor, corner tt), typed in as the fixed code
let fixed_count = 56.05

* CALIBRATION FROM VREF
alterparam selref = 1
reset
tran 20p 150n
let half = mean(v(vdd))/2
let vref_v = mean(v(vref_src))
meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=11
meas tran tend when v(ring)=$&half td=$&settle rise=11
meas tran iavg avg vvref#branch from=$&settle to=$&tend
meas tran iring avg vvddring#branch from=$&settle to=$&tend
meas tran ioff avg vvddring#branch from=5n to=9.5n
let count = 2*window*periods/tper
let goals[0] = count
let goals[1] = fixed_count
let i_vref = -iavg
let i_off = -ioff
let p_ring = -iring*mean(v(vdd)) + i_vref*vref_v
let span = 1.25*tper/periods

* LOWEST VRING
* At ss and cold the mux gates barely conduct near 0.45 V, and VRING takes about 300 ns to come
* down from 0.8 V. The period is timed from 400 ns, and 1.2 us covers four periods near 7 MHz.
alterparam selref = 0
alterparam vout_mv = 450
reset
tran 100p 1.2u
meas tran tper trig v(ring) val=$&half td=400n rise=1 targ v(ring) val=$&half td=400n rise=5
let count_low = 2*window*4/tper
meas tran tfollow when v(vring)=0.46 fall=1
let mux_settle_ns = 1e9*(tfollow - 4e-9)

* VOUT SWEEP
* Each point runs for 1.25 times the previous point's period, which is the longer one.
let k = 0
foreach mv 780 800 820 840 1200 1500
  let run = settle + (periods + 1)*span
  alterparam vout_mv = $mv
  reset
  tran 20p $&run
  meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=11
  let volts[k] = $mv*1e-3
  let counts[k] = 2*window*periods/tper
  let span = 1.25*tper/periods
  let k = k + 1
end

* THRESHOLD CROSSINGS
* Two secant steps from the sweep points that bracket each goal, then a last secant estimate.
* A step that lands on the goal keeps the older point, so the slope never divides by zero.
let k = 0
while k < 2
  let span = 1.5*2*window/goals[k]
  let j = 0
  let n = 0
  while n < 5
    if counts[n] <= goals[k]
      let j = n
    end
    let n = n + 1
  end
  let va = volts[j]
  let ca = counts[j]
  let vb = volts[j+1]
  let cb = counts[j+1]
  let n = 0
  while n < 2
    let vx = vb + (goals[k] - cb)*(vb - va)/(cb - ca)
    let mvx = 1000*vx
    let run = settle + (periods + 1)*span
    alterparam vout_mv = $&mvx
    reset
    tran 20p $&run
    meas tran tper trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=11
    let count = 2*window*periods/tper
    if abs(count - cb) > 1e-4
      let va = vb
      let ca = cb
    end
    let vb = vx
    let cb = count
    let n = n + 1
  end
  let crossings[k] = vb + (goals[k] - cb)*(vb - va)/(cb - ca)
  let k = k + 1
end

* MONOTONIC FREQUENCY
if counts[0] <= count_low
  let monotonic = 0
end
let n = 1
while n < 6
  if counts[n] <= counts[n-1]
    let monotonic = 0
  end
  let n = n + 1
end

* FIGURES
let ring_mhz = 1e-6*counts[3]/(2*window)
let ring_mhz_0v45 = 1e-6*count_low/(2*window)
let ring_mhz_0v78 = 1e-6*counts[0]/(2*window)
let ring_mhz_0v80 = 1e-6*counts[1]/(2*window)
let ring_mhz_0v82 = 1e-6*counts[2]/(2*window)
let ring_mhz_1v2 = 1e-6*counts[4]/(2*window)
let ring_mhz_1v5 = 1e-6*counts[5]/(2*window)
let lsb_mv = 1000*(volts[2] - volts[0])/(counts[2] - counts[0])
let cal_error_mv = 1000*(crossings[0] - vref_v)
let fixed_code_error_mv = 1000*(crossings[1] - vref_v)
let count_ref = goals[0]
let i_vref_ua = 1e6*i_vref
let ring_off_na = 1e9*i_off
let ring_uw = 1e6*p_ring
print ring_mhz ring_mhz_0v45 ring_mhz_0v78 ring_mhz_0v80 ring_mhz_0v82 ring_mhz_1v2 ring_mhz_1v5
print lsb_mv cal_error_mv fixed_code_error_mv count_ref i_vref_ua
print ring_uw ring_off_na monotonic mux_settle_ns
rusage time
.endc

.end
