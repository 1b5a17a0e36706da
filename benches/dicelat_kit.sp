dicelat_x1 beside the kit latch sg13g2_dlhq_1: delay, energy and held data

* clean, steady and pulsed pairs
Xdut_clean D_DUT_CLEAN G_DUT_CLEAN Q_DUT_CLEAN VDD_DUT_CLEAN VSS dicelat_x1
Xkit_clean Q_KIT_CLEAN D_KIT_CLEAN G_KIT_CLEAN VDD_KIT_CLEAN VSS sg13g2_dlhq_1
Xdut_steady D_DUT_STEADY G_DUT_STEADY Q_DUT_STEADY VDD_DUT_STEADY VSS dicelat_x1
Xkit_steady Q_KIT_STEADY D_KIT_STEADY G_KIT_STEADY VDD_KIT_STEADY VSS sg13g2_dlhq_1
Xdut_pulsed D_DUT_PULSED G_DUT_PULSED Q_DUT_PULSED VDD_DUT_PULSED VSS dicelat_x1
Xkit_pulsed Q_KIT_PULSED D_KIT_PULSED G_KIT_PULSED VDD_KIT_PULSED VSS sg13g2_dlhq_1
Vss VSS 0 0

* supplies and loads
Vdd_dut_clean VDD_DUT_CLEAN 0 {vdd}
Vdd_kit_clean VDD_KIT_CLEAN 0 {vdd}
Vdd_dut_steady VDD_DUT_STEADY 0 {vdd}
Vdd_kit_steady VDD_KIT_STEADY 0 {vdd}
Vdd_dut_pulsed VDD_DUT_PULSED 0 {vdd}
Vdd_kit_pulsed VDD_KIT_PULSED 0 {vdd}
Cq_dut_clean Q_DUT_CLEAN 0 23.4f
Cq_kit_clean Q_KIT_CLEAN 0 23.4f
Cq_dut_steady Q_DUT_STEADY 0 23.4f
Cq_kit_steady Q_KIT_STEADY 0 23.4f
Cq_dut_pulsed Q_DUT_PULSED 0 23.4f
Cq_kit_pulsed Q_KIT_PULSED 0 23.4f

* enable
* The first 16 ns hold the delay walk of the clean pair. G opens at 1 ns with D low, at 5 ns after D
* rose at 3 ns and at 9 ns after D fell at 7 ns, and then stays open while D rises at 11 ns and falls at
* 13 ns. From 16 ns each bit takes 4 ns, repeated by r=16n: D moves at 0.2 ns, G opens at 1.2 ns and
* starts to close at 2.4 ns. At ss G to Q is about 0.4 ns in both Liberty files, so 1.2 ns open is
* three times that; D is still for 2.2 ns before G closes, past the worst setup of either file (2.15 ns),
* and for 1.8 ns after it, past the worst hold (0.31 ns).
Vg_dut_clean G_DUT_CLEAN 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n
Vg_kit_clean G_KIT_CLEAN 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n
Vg_dut_steady G_DUT_STEADY 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n
Vg_kit_steady G_KIT_STEADY 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n
Vg_dut_pulsed G_DUT_PULSED 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n
Vg_kit_pulsed G_KIT_PULSED 0 pwl(0 0 1n 0 1.161n {vdd} 2.2n {vdd} 2.361n 0 5n 0 5.161n {vdd}
+ 6.2n {vdd} 6.361n 0 9n 0 9.161n {vdd} 14n {vdd} 14.161n 0
+ 16n 0 17.2n 0 17.361n {vdd} 18.4n {vdd} 18.561n 0 20n 0) r=16n

* data, clean
* The 16 bits 1101000111000110 change 8 times, counted around the repeat, for an activity of 0.5.
Vd_dut_clean D_DUT_CLEAN 0 pwl(0 0 3n 0 3.161n {vdd} 7n {vdd} 7.161n 0
+ 11n 0 11.161n {vdd} 13n {vdd} 13.161n 0 16n 0
+ 16.2n 0 16.361n {vdd} 24.2n {vdd} 24.361n 0 28.2n 0 28.361n {vdd} 32.2n {vdd} 32.361n 0
+ 44.2n 0 44.361n {vdd} 56.2n {vdd} 56.361n 0 68.2n 0 68.361n {vdd} 76.2n {vdd} 76.361n 0
+ 80n 0) r=16n
Vd_kit_clean D_KIT_CLEAN 0 pwl(0 0 3n 0 3.161n {vdd} 7n {vdd} 7.161n 0
+ 11n 0 11.161n {vdd} 13n {vdd} 13.161n 0 16n 0
+ 16.2n 0 16.361n {vdd} 24.2n {vdd} 24.361n 0 28.2n 0 28.361n {vdd} 32.2n {vdd} 32.361n 0
+ 44.2n 0 44.361n {vdd} 56.2n {vdd} 56.361n 0 68.2n 0 68.361n {vdd} 76.2n {vdd} 76.361n 0
+ 80n 0) r=16n

* data held low
Vd_dut_steady D_DUT_STEADY 0 0
Vd_kit_steady D_KIT_STEADY 0 0

* data with two pulses a bit
* Each pulse leaves the bit's level for 0.3 ns at half the supply, from 0.5 ns and 1.1 ns after G starts
* to close, so that the first keeps clear of the worst hold, and D is back 1.24 ns before G opens again.
Vd_dut_pulsed D_DUT_PULSED 0 pwl(0 0 16n 0
+ 16.2n 0 16.361n {vdd} 18.9n {vdd} 19.061n 0 19.2n 0 19.361n {vdd} 19.5n {vdd} 19.661n 0 19.8n 0 19.961n {vdd}
+ 22.9n {vdd} 23.061n 0 23.2n 0 23.361n {vdd} 23.5n {vdd} 23.661n 0 23.8n 0 23.961n {vdd}
+ 24.2n {vdd} 24.361n 0 26.9n 0 27.061n {vdd} 27.2n {vdd} 27.361n 0 27.5n 0 27.661n {vdd} 27.8n {vdd} 27.961n 0
+ 28.2n 0 28.361n {vdd} 30.9n {vdd} 31.061n 0 31.2n 0 31.361n {vdd} 31.5n {vdd} 31.661n 0 31.8n 0 31.961n {vdd}
+ 32.2n {vdd} 32.361n 0 34.9n 0 35.061n {vdd} 35.2n {vdd} 35.361n 0 35.5n 0 35.661n {vdd} 35.8n {vdd} 35.961n 0
+ 38.9n 0 39.061n {vdd} 39.2n {vdd} 39.361n 0 39.5n 0 39.661n {vdd} 39.8n {vdd} 39.961n 0
+ 42.9n 0 43.061n {vdd} 43.2n {vdd} 43.361n 0 43.5n 0 43.661n {vdd} 43.8n {vdd} 43.961n 0
+ 44.2n 0 44.361n {vdd} 46.9n {vdd} 47.061n 0 47.2n 0 47.361n {vdd} 47.5n {vdd} 47.661n 0 47.8n 0 47.961n {vdd}
+ 50.9n {vdd} 51.061n 0 51.2n 0 51.361n {vdd} 51.5n {vdd} 51.661n 0 51.8n 0 51.961n {vdd}
+ 54.9n {vdd} 55.061n 0 55.2n 0 55.361n {vdd} 55.5n {vdd} 55.661n 0 55.8n 0 55.961n {vdd}
+ 56.2n {vdd} 56.361n 0 58.9n 0 59.061n {vdd} 59.2n {vdd} 59.361n 0 59.5n 0 59.661n {vdd} 59.8n {vdd} 59.961n 0
+ 62.9n 0 63.061n {vdd} 63.2n {vdd} 63.361n 0 63.5n 0 63.661n {vdd} 63.8n {vdd} 63.961n 0
+ 66.9n 0 67.061n {vdd} 67.2n {vdd} 67.361n 0 67.5n 0 67.661n {vdd} 67.8n {vdd} 67.961n 0
+ 68.2n 0 68.361n {vdd} 70.9n {vdd} 71.061n 0 71.2n 0 71.361n {vdd} 71.5n {vdd} 71.661n 0 71.8n 0 71.961n {vdd}
+ 74.9n {vdd} 75.061n 0 75.2n 0 75.361n {vdd} 75.5n {vdd} 75.661n 0 75.8n 0 75.961n {vdd}
+ 76.2n {vdd} 76.361n 0 78.9n 0 79.061n {vdd} 79.2n {vdd} 79.361n 0 79.5n 0 79.661n {vdd} 79.8n {vdd} 79.961n 0
+ 80n 0) r=16n
Vd_kit_pulsed D_KIT_PULSED 0 pwl(0 0 16n 0
+ 16.2n 0 16.361n {vdd} 18.9n {vdd} 19.061n 0 19.2n 0 19.361n {vdd} 19.5n {vdd} 19.661n 0 19.8n 0 19.961n {vdd}
+ 22.9n {vdd} 23.061n 0 23.2n 0 23.361n {vdd} 23.5n {vdd} 23.661n 0 23.8n 0 23.961n {vdd}
+ 24.2n {vdd} 24.361n 0 26.9n 0 27.061n {vdd} 27.2n {vdd} 27.361n 0 27.5n 0 27.661n {vdd} 27.8n {vdd} 27.961n 0
+ 28.2n 0 28.361n {vdd} 30.9n {vdd} 31.061n 0 31.2n 0 31.361n {vdd} 31.5n {vdd} 31.661n 0 31.8n 0 31.961n {vdd}
+ 32.2n {vdd} 32.361n 0 34.9n 0 35.061n {vdd} 35.2n {vdd} 35.361n 0 35.5n 0 35.661n {vdd} 35.8n {vdd} 35.961n 0
+ 38.9n 0 39.061n {vdd} 39.2n {vdd} 39.361n 0 39.5n 0 39.661n {vdd} 39.8n {vdd} 39.961n 0
+ 42.9n 0 43.061n {vdd} 43.2n {vdd} 43.361n 0 43.5n 0 43.661n {vdd} 43.8n {vdd} 43.961n 0
+ 44.2n 0 44.361n {vdd} 46.9n {vdd} 47.061n 0 47.2n 0 47.361n {vdd} 47.5n {vdd} 47.661n 0 47.8n 0 47.961n {vdd}
+ 50.9n {vdd} 51.061n 0 51.2n 0 51.361n {vdd} 51.5n {vdd} 51.661n 0 51.8n 0 51.961n {vdd}
+ 54.9n {vdd} 55.061n 0 55.2n 0 55.361n {vdd} 55.5n {vdd} 55.661n 0 55.8n 0 55.961n {vdd}
+ 56.2n {vdd} 56.361n 0 58.9n 0 59.061n {vdd} 59.2n {vdd} 59.361n 0 59.5n 0 59.661n {vdd} 59.8n {vdd} 59.961n 0
+ 62.9n 0 63.061n {vdd} 63.2n {vdd} 63.361n 0 63.5n 0 63.661n {vdd} 63.8n {vdd} 63.961n 0
+ 66.9n 0 67.061n {vdd} 67.2n {vdd} 67.361n 0 67.5n 0 67.661n {vdd} 67.8n {vdd} 67.961n 0
+ 68.2n 0 68.361n {vdd} 70.9n {vdd} 71.061n 0 71.2n 0 71.361n {vdd} 71.5n {vdd} 71.661n 0 71.8n 0 71.961n {vdd}
+ 74.9n {vdd} 75.061n 0 75.2n 0 75.361n {vdd} 75.5n {vdd} 75.661n 0 75.8n 0 75.961n {vdd}
+ 76.2n {vdd} 76.361n 0 78.9n 0 79.061n {vdd} 79.2n {vdd} 79.361n 0 79.5n 0 79.661n {vdd} 79.8n {vdd} 79.961n 0
+ 80n 0) r=16n

.control
tran 5p 145.2n 0 20p
let half = 0.5 * v(vdd_dut_clean)[0]

* delay walk
meas tran dut_gq_r trig v(g_dut_clean) val=half rise=1 td=4.5n targ v(q_dut_clean) val=half rise=1 td=4.5n
meas tran dut_gq_f trig v(g_dut_clean) val=half rise=1 td=8.5n targ v(q_dut_clean) val=half fall=1 td=8.5n
meas tran dut_dq_r trig v(d_dut_clean) val=half rise=1 td=10.5n targ v(q_dut_clean) val=half rise=1 td=10.5n
meas tran dut_dq_f trig v(d_dut_clean) val=half fall=1 td=12.5n targ v(q_dut_clean) val=half fall=1 td=12.5n
meas tran kit_gq_r trig v(g_kit_clean) val=half rise=1 td=4.5n targ v(q_kit_clean) val=half rise=1 td=4.5n
meas tran kit_gq_f trig v(g_kit_clean) val=half rise=1 td=8.5n targ v(q_kit_clean) val=half fall=1 td=8.5n
meas tran kit_dq_r trig v(d_kit_clean) val=half rise=1 td=10.5n targ v(q_kit_clean) val=half rise=1 td=10.5n
meas tran kit_dq_f trig v(d_kit_clean) val=half fall=1 td=12.5n targ v(q_kit_clean) val=half fall=1 td=12.5n
let dut_gq_r_ps = 1e12 * dut_gq_r
let dut_gq_f_ps = 1e12 * dut_gq_f
let dut_dq_r_ps = 1e12 * dut_dq_r
let dut_dq_f_ps = 1e12 * dut_dq_f
let kit_gq_r_ps = 1e12 * kit_gq_r
let kit_gq_f_ps = 1e12 * kit_gq_f
let kit_dq_r_ps = 1e12 * kit_dq_r
let kit_dq_f_ps = 1e12 * kit_dq_f

* largest over the kit's largest
let dut_gq = dut_gq_r + (dut_gq_f gt dut_gq_r) * (dut_gq_f - dut_gq_r)
let kit_gq = kit_gq_r + (kit_gq_f gt kit_gq_r) * (kit_gq_f - kit_gq_r)
let dut_dq = dut_dq_r + (dut_dq_f gt dut_dq_r) * (dut_dq_f - dut_dq_r)
let kit_dq = kit_dq_r + (kit_dq_f gt kit_dq_r) * (kit_dq_f - kit_dq_r)
let tcq_ratio = dut_gq / kit_gq
let dq_ratio = dut_dq / kit_dq

* energy per bit over the second repeat
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let inside = (time[0,n-2] ge 80n) * (time[0,n-2] lt 144n)
foreach run dut_clean kit_clean dut_steady kit_steady dut_pulsed kit_pulsed
  let power = v(vdd_$run) * i(vdd_$run) + v(g_$run) * i(vg_$run) + v(d_$run) * i(vd_$run)
  let energy_$run = -1e15 * mean(0.5 * (power[1,n-1] + power[0,n-2]) * step * inside) * (n - 1) / 16
end
let dut_energy_fj = energy_dut_clean
let kit_energy_fj = energy_kit_clean
let dut_clock_fj = energy_dut_steady
let kit_clock_fj = energy_kit_steady
let dut_energy2_fj = energy_dut_pulsed
let kit_energy2_fj = energy_kit_pulsed

* held bits
* From G starting to close until it starts to open again, Q must lie within 10% of the supply from the
* bit's rail at every time point, through the pulses. A bit with no time point counts as a miss.
compose bits values 1 1 0 1 0 0 0 1 1 1 0 0 0 1 1 0
let high = 0.9 * v(vdd_dut_clean)[0]
let low = 0.1 * v(vdd_dut_clean)[0]
let mismatches = 0
let k = 0
while k lt 32
  let level = bits[k - 16 * floor(k / 16)]
  let start = 16n + 4n * k + 2.4n
  let window = (time ge start) * (time lt (start + 2.8n))
  let count = mean(window) * n
  foreach q q_dut_clean q_kit_clean q_dut_pulsed q_kit_pulsed
    let lowest = vecmin(v($q) + (1 - window) * 10)
    let highest = vecmax(v($q) - (1 - window) * 10)
    let good = (count gt 0) * (level * (lowest gt high) + (1 - level) * (highest lt low))
    let mismatches = mismatches + 1 - good
  end
  let k = k + 1
end

print dut_gq_r_ps dut_gq_f_ps kit_gq_r_ps kit_gq_f_ps tcq_ratio
print dut_dq_r_ps dut_dq_f_ps kit_dq_r_ps kit_dq_f_ps dq_ratio
print dut_energy_fj kit_energy_fj dut_clock_fj kit_clock_fj dut_energy2_fj kit_energy2_fj
print mismatches
.endc

.end
