detff_c_x1 with four pulses on D in every clock phase

* cell under test, driven through inverters
Xdut CLK D Q VDD VSS detff_c_x1
Xclock clk_drive CLK VDRIVE VSS inv_x1
Xdata d_drive D VDRIVE VSS inv_x1
Cq Q 0 4f

* clean reference: the same data changes without pulses, on its own supply
Xclean CLK_CLEAN D_CLEAN Q_CLEAN VDD_CLEAN VSS detff_c_x1
Xclock_clean clk_drive CLK_CLEAN VDRIVE VSS inv_x1
Xdata_clean d_clean_drive D_CLEAN VDRIVE VSS inv_x1
Cq_clean Q_CLEAN 0 4f

* The inverters sit on their own supply, so that the energy figures hold the flip-flops alone.
Vdd VDD 0 {vdd}
Vdd_clean VDD_CLEAN 0 {vdd}
Vdrive VDRIVE 0 {vdd}
Vss VSS 0 0

* Each source is the complement of the level wanted at the cell's pin, because of the inverter.
* Two clock edges at D low set A, B and Q, then eight phases of 10 ns open with edges at 10 ns to 80 ns
* and the last one closes at 90 ns.
Vclk clk_drive 0 pwl(0n {vdd} 2n {vdd} 2.08n 0 6n 0 6.08n {vdd}
+ 10n {vdd} 10.08n 0 20n 0 20.08n {vdd} 30n {vdd} 30.08n 0 40n 0 40.08n {vdd}
+ 50n {vdd} 50.08n 0 60n 0 60.08n {vdd} 70n {vdd} 70.08n 0 80n 0 80.08n {vdd} 90n {vdd} 90.08n 0)

* The walk covers each clock level with D low and high and with and without a data change at the
* closing edge. D starts each phase at its level, pulses away from it and back, and then changes if
* the closing edge takes a change.
*   phase  start  CLK   D  pulses    change
*   0      10 ns  high  0  positive  no
*   1      20 ns  low   0  positive  no
*   2      30 ns  high  0  positive  to 1
*   3      40 ns  low   1  negative  no
*   4      50 ns  high  1  negative  to 0
*   5      60 ns  low   0  positive  to 1
*   6      70 ns  high  1  negative  no
*   7      80 ns  low   1  negative  to 0
* Pulses are 0.5 ns wide at half the supply, 1 ns apart, with 80 ps ramps at the source. At the DUT's
* D pin they are 0.49 to 0.51 ns wide, and the slew there (20 to 80%) is 68 to 70 ps rising and 50 to 51 ps
* falling at tt and 103 to 106 ps and 81 to 83 ps at ss, so the width is more than twice the slew.
* The first pulse starts 3.2 ns after the edge, and D settles 7.28 ns into the phase, 2.72 ns before
* the next edge. The greatest hold of D in the Liberty files is 2.10 ns (hold_falling,
* esguard_slow_1p08V_125C.lib) and the greatest setup 1.30 ns (setup_rising, esguard_typ_1p20V_25C.lib),
* taken over both files, both clock edges and every entry of the 3x3 tables, so the pulses keep 1.10 ns
* clear of the hold time and D keeps 1.42 ns clear of the setup time at the source, less the few tens of
* picoseconds by which the two inverters differ.
Vd d_drive 0 pwl(0n {vdd}
+ 13.2n {vdd} 13.28n 0 13.7n 0 13.78n {vdd} 14.2n {vdd} 14.28n 0 14.7n 0 14.78n {vdd}
+ 15.2n {vdd} 15.28n 0 15.7n 0 15.78n {vdd} 16.2n {vdd} 16.28n 0 16.7n 0 16.78n {vdd}
+ 23.2n {vdd} 23.28n 0 23.7n 0 23.78n {vdd} 24.2n {vdd} 24.28n 0 24.7n 0 24.78n {vdd}
+ 25.2n {vdd} 25.28n 0 25.7n 0 25.78n {vdd} 26.2n {vdd} 26.28n 0 26.7n 0 26.78n {vdd}
+ 33.2n {vdd} 33.28n 0 33.7n 0 33.78n {vdd} 34.2n {vdd} 34.28n 0 34.7n 0 34.78n {vdd}
+ 35.2n {vdd} 35.28n 0 35.7n 0 35.78n {vdd} 36.2n {vdd} 36.28n 0 36.7n 0 36.78n {vdd} 37.2n {vdd} 37.28n 0
+ 43.2n 0 43.28n {vdd} 43.7n {vdd} 43.78n 0 44.2n 0 44.28n {vdd} 44.7n {vdd} 44.78n 0
+ 45.2n 0 45.28n {vdd} 45.7n {vdd} 45.78n 0 46.2n 0 46.28n {vdd} 46.7n {vdd} 46.78n 0
+ 53.2n 0 53.28n {vdd} 53.7n {vdd} 53.78n 0 54.2n 0 54.28n {vdd} 54.7n {vdd} 54.78n 0
+ 55.2n 0 55.28n {vdd} 55.7n {vdd} 55.78n 0 56.2n 0 56.28n {vdd} 56.7n {vdd} 56.78n 0 57.2n 0 57.28n {vdd}
+ 63.2n {vdd} 63.28n 0 63.7n 0 63.78n {vdd} 64.2n {vdd} 64.28n 0 64.7n 0 64.78n {vdd}
+ 65.2n {vdd} 65.28n 0 65.7n 0 65.78n {vdd} 66.2n {vdd} 66.28n 0 66.7n 0 66.78n {vdd} 67.2n {vdd} 67.28n 0
+ 73.2n 0 73.28n {vdd} 73.7n {vdd} 73.78n 0 74.2n 0 74.28n {vdd} 74.7n {vdd} 74.78n 0
+ 75.2n 0 75.28n {vdd} 75.7n {vdd} 75.78n 0 76.2n 0 76.28n {vdd} 76.7n {vdd} 76.78n 0
+ 83.2n 0 83.28n {vdd} 83.7n {vdd} 83.78n 0 84.2n 0 84.28n {vdd} 84.7n {vdd} 84.78n 0
+ 85.2n 0 85.28n {vdd} 85.7n {vdd} 85.78n 0 86.2n 0 86.28n {vdd} 86.7n {vdd} 86.78n 0 87.2n 0 87.28n {vdd})
Vd_clean d_clean_drive 0 pwl(0n {vdd}
+ 37.2n {vdd} 37.28n 0
+ 57.2n 0 57.28n {vdd}
+ 67.2n {vdd} 67.28n 0
+ 87.2n 0 87.28n {vdd})

.control
tran 5p 95n 0 5p
linearize v(clk) v(d) v(q) v(xdut.a) v(xdut.b) v(vdd) i(vdd) i(vdd_clean)

* transitions, from one sample to the next
let n = length(time)
let half = 0.5 * v(vdd)[0]
let t = time[1,n-1]
let m = length(t)
let clock_step = abs((v(clk)[1,n-1] gt half) - (v(clk)[0,n-2] gt half))
let d_step = abs((v(d)[1,n-1] gt half) - (v(d)[0,n-2] gt half))
let q_step = abs((v(q)[1,n-1] gt half) - (v(q)[0,n-2] gt half))
let a_step = abs((v(xdut.a)[1,n-1] gt half) - (v(xdut.a)[0,n-2] gt half))
let b_step = abs((v(xdut.b)[1,n-1] gt half) - (v(xdut.b)[0,n-2] gt half))
let q = v(q)[1,n-1]
let rail = v(vdd)[1,n-1]

* source edges, D after each edge, data changes at each edge, D crossings in each phase
compose edge values 10n 20n 30n 40n 50n 60n 70n 80n 90n
compose level values 0 0 0 1 1 0 1 1 0
compose change values 0 0 0 1 0 1 1 0 1
let crossings = 8 + change[1,8]

* edges at the DUT's CLK pin
* The run is void if an edge, a pulse or a data change is missing at a pin, so the drive is checked too.
let at = vector(9)
let missing = 0
let k = 0
while k lt 9
  let near = clock_step * (t ge (edge[k] - 0.5n)) * (t lt (edge[k] + 1n))
  let missing = missing + (mean(near) * m ne 1)
  let at[k] = vecmin(t + (1 - near))
  let k = k + 1
end

* counts in each phase
* Q may cross once after an edge where D changed and never otherwise, and a missed change counts as an
* extra crossing. A and B are counted from D's first crossing after the edge, because D is still through
* the hold time and its margin, and any crossing of A or B before it is the update that the opening edge
* causes.
let q_extra = 0
let a_most = 0
let b_most = 0
let bump = 0
let k = 0
while k lt 8
  let phase = (t ge at[k]) * (t lt at[k + 1])
  let missing = missing + (mean(d_step * phase) * m ne crossings[k])
  let start = vecmin(t + (1 - d_step * phase))
  let between = (t ge start) * (t lt at[k + 1])

  let q_count = mean(q_step * phase) * m
  let q_extra = q_extra + abs(q_count - change[k])
  let a_count = mean(a_step * between) * m
  let a_most = a_most + (a_count gt a_most) * (a_count - a_most)
  let b_count = mean(b_step * between) * m
  let b_most = b_most + (b_count gt b_most) * (b_count - b_most)
  let excursion = vecmax(abs(q - level[k] * rail) * between)
  let bump = bump + (excursion gt bump) * (excursion - bump)
  let k = k + 1
end
let q_count = mean(q_step * (t ge at[8])) * m
let q_extra = q_extra + abs(q_count - change[8])
let q_bump_mv = 1000 * bump

* supply energy per clock period, over the four periods from 10 ns to 90 ns
let periods = (time ge 10n) * (time lt 90n)
let e_pulses_fj = -1e15 * mean(v(vdd) * i(vdd) * periods) * n * 5p / 4
let e_clean_fj = -1e15 * mean(v(vdd) * i(vdd_clean) * periods) * n * 5p / 4

if missing gt 0
  echo Error: a clock edge or pulse or data change did not reach the pins of the cell
else
  print q_extra a_most b_most q_bump_mv e_clean_fj e_pulses_fj
end
.endc

.end
