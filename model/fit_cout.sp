* Vieko model fit: capacitance at VOUT from the decap and the power stage

* A net left floating (an open capacitor plate) still gets an operating point through rshunt
.option rshunt=1e12

* DECAP AT 0.8 V
Vdecap vdecap 0 dc 0.8 ac 1
xdec vdecap 0 vout_decap

* POWER STAGE AT 0.8 V IN EITHER PHASE
* Gates are held at the levels of one phase, so the flying capacitor reaches VOUT through
* the closed switches and VIN.
Vvin vin 0 {vin}
Vparallel vparallel 0 dc 0.8 ac 1
xpar vin vparallel 0 vin 0 vin vin power_stage
Vseries vseries 0 dc 0.8 ac 1
xser vin vseries 0 0 vin 0 0 power_stage

.control
ac lin 1 1e6 1e6
let omega = 2*pi*real(frequency)
let cout_decap = abs(imag(vdecap#branch))/omega
let cout_parallel = abs(imag(vparallel#branch))/omega
let cout_series = abs(imag(vseries#branch))/omega
print cout_decap cout_parallel cout_series
rusage time
.endc

.end
