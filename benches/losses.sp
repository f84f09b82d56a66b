* Vieko losses: the power path's blocks with VOUT held at 0.8 V, toggling at the 4 mA rate

.option method=gear reltol=1e-4

* SUPPLIES
* The shifters and the stage take VIN from separate sources and the decap has its own, so each
* block's share reads apart. This is a block bench; the converter has one VIN.
Vdrive vin_drive 0 {vin}
Vstage vin_stage 0 {vin}
Vvdd vdd 0 {vdd}
Vout vout 0 0.8
Vdecap vdecap 0 0.8
Vbench bench_rail 0 {vdd}

* PHASE AND PWR_EN
* One toggle every other cycle (25 M toggles/s), as at VIN 2.0 V and 4 mA in regulation
Vphase phase_src 0 PULSE(0 {vdd} 20n 100p 100p 39.9n 80n)
Xphase phase phase_src bench_rail 0 sg13g2_inv_1
Ven en_src 0 {vdd}
Xen pwr_en en_src bench_rail 0 sg13g2_buf_1

* POWER PATH
* As in the converter, with its wire loads
xnov vdd 0 phase pwr_en p1 p2 nonoverlap
xls1 vdd vin_drive 0 p1 g2 g1 level_shifter wpo=48u wno=24u wpb=32u wnb=24u
xls4 vdd vin_drive 0 p2 g4 nc4 level_shifter wpo=64u wno=32u wpb=2u wnb=1u
xls3 vdd vin_drive 0 p2 g3 nc3 level_shifter wpo=10u wno=24u wpb=2u wnb=1u
xps vin_stage vout 0 g1 g2 g3 g4 power_stage
xdec vdecap 0 vout_decap
xwp1 p1 0 cparasitic c=50f
xwp2 p2 0 cparasitic c=50f
xwg1 g1 0 cparasitic c=100f
xwg2 g2 0 cparasitic c=100f
xwg3 g3 0 cparasitic c=100f
xwg4 g4 0 cparasitic c=100f

.control
save vin_drive vdd vdrive#branch vstage#branch vvdd#branch vout#branch vdecap#branch
let toggles = 50
let t0 = 1u
let t1 = 3u

* TOGGLING
tran 0.1n 3u 0 0.5n
rusage time
let vin_v = mean(v(vin_drive))
let vdd_v = mean(v(vdd))
meas tran idrive avg vdrive#branch from=$&t0 to=$&t1
meas tran istage avg vstage#branch from=$&t0 to=$&t1
meas tran ivdd avg vvdd#branch from=$&t0 to=$&t1
meas tran iout avg vout#branch from=$&t0 to=$&t1
meas tran idecap avg vdecap#branch from=$&t0 to=$&t1
let span = t1 - t0
let drive_pj = -1e12 * idrive * vin_v * span / toggles
let vdd_pj = -1e12 * ivdd * vdd_v * span / toggles
let packet_nc = 1e9 * iout * span / toggles
let stage_loss_pj = -1e12 * (istage * vin_v + iout * 0.8) * span / toggles
let decap_leak_ua = -1e6 * idecap

* FIGURES AT 25 M TOGGLES/S
let drive_mw = 1e-12 * drive_pj * 25e6 * 1e3
let vdd_mw = 1e-12 * vdd_pj * 25e6 * 1e3
let stage_loss_mw = 1e-12 * stage_loss_pj * 25e6 * 1e3
* the converter takes half the decap's current from VIN
let decap_mw = 1e-3 * decap_leak_ua * vin_v / 2
print drive_pj vdd_pj packet_nc stage_loss_pj decap_leak_ua
print drive_mw vdd_mw stage_loss_mw decap_mw

* IDLE
* PHASE held, so only leakage and static current remain
alter @vphase[pulse] = [ 0 0 20n 100p 100p 39.9n 80n ]
tran 0.1n 1.5u 0 0.5n
meas tran idrive_idle avg vdrive#branch from=1u to=1.5u
meas tran istage_idle avg vstage#branch from=1u to=1.5u
meas tran ivdd_idle avg vvdd#branch from=1u to=1.5u
let idle_vin_ua = -1e6 * (idrive_idle + istage_idle)
let idle_vdd_ua = -1e6 * ivdd_idle
print idle_vin_ua idle_vdd_ua
.endc

.end
