detff_c_x1 state table walk at both clock edges

Xdut CLK D Q VDD VSS detff_c_x1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cq Q 0 4f

* two clock edges at D low set A, B and Q, then phases of 6 ns
Vclk CLK 0 pwl(0 0 1n 0 1.08n {vdd} 3n {vdd} 3.08n 0
+ 9n 0 9.08n {vdd} 15n {vdd} 15.08n 0
+ 21n 0 21.08n {vdd} 27n {vdd} 27.08n 0
+ 33n 0 33.08n {vdd} 39n {vdd} 39.08n 0
+ 45n 0 45.08n {vdd} 51n {vdd} 51.08n 0)

* data moves 2 ns and 4 ns into a phase
Vd D 0 pwl(0 0 5n 0 5.08n {vdd} 7n {vdd} 7.08n 0
+ 11n 0 11.08n {vdd} 13n {vdd} 13.08n 0
+ 17n 0 17.08n {vdd}
+ 23n {vdd} 23.08n 0 25n 0 25.08n {vdd}
+ 29n {vdd} 29.08n 0
+ 35n 0 35.08n {vdd}
+ 41n {vdd} 41.08n 0 43n 0 43.08n {vdd}
+ 47n {vdd} 47.08n 0)

.control
tran 5p 53n 0 5p
linearize v(clk) v(d) v(q) v(xdut.a) v(xdut.b) v(vdd) i(vdd)

* edges after the set-up, the expected A, B, Q and the sample delay
compose edge values 3n 5n 7n 9n 11n 13n 15n 17n 21n 23n 25n 27n 29n 33n 35n 39n 41n 43n 45n 47n 51n
compose expect_a values 0 0 0 0 1 1 0 0 1 1 1 1 0 0 1 1 0 0 1 1 0
compose expect_b values 0 1 1 0 0 0 0 1 1 0 0 1 1 0 0 1 1 1 1 0 0
compose expect_q values 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 1 1 1 1 1 0
let settle = 1.5n

* Table 1 rows: 00, 01, 10, 11, Z1, Z0, 1Z, 0Z
* Each sample reaches the row of its (A, B) and the Z row of the latch that D and CLK turn off.
* Every row but 00 and 11 needs Q unchanged since the previous sample.
let reached = vector(8) * 0
let mismatches = 0
let idd_na = vector(length(edge)) * 0 - 1
let previous_q = -1
let i = 0
while i lt length(edge)
  let k = floor((edge[i] + settle) / 5p + 0.5)
  let high = 0.9 * v(vdd)[k]
  let low = 0.1 * v(vdd)[k]

  * levels, 2 for a node between the thresholds
  * Compare with gt, ge and le: > and < redirect output in a control section.
  let level_a = (v(xdut.a)[k] gt high) + 2 * (v(xdut.a)[k] ge low) * (v(xdut.a)[k] le high)
  let level_b = (v(xdut.b)[k] gt high) + 2 * (v(xdut.b)[k] ge low) * (v(xdut.b)[k] le high)
  let level_q = (v(q)[k] gt high) + 2 * (v(q)[k] ge low) * (v(q)[k] le high)
  let clock = v(clk)[k] gt 0.5 * v(vdd)[k]
  let data = v(d)[k] gt 0.5 * v(vdd)[k]

  let mismatches = mismatches + (level_a ne expect_a[i]) + (level_b ne expect_b[i]) + (level_q ne expect_q[i])

  * supply current, in nA
  * Read at the sample, where D, CLK and Q have been still since the edge, so Cq and the inputs draw
  * nothing from Vdd. Middle nodes of the series pairs that an edge leaves floating drain for tens of
  * nanoseconds, which the reading includes. A sample that cannot be read stays at -1.
  let idd_na[i] = -1e9 * i(vdd)[k]

  let hold = level_q eq previous_q
  let la_off = data ne clock
  let lb_off = data eq clock
  let reached[0] = reached[0] + (level_a eq 0) * (level_b eq 0) * (level_q eq 0)
  let reached[1] = reached[1] + (level_a eq 0) * (level_b eq 1) * hold
  let reached[2] = reached[2] + (level_a eq 1) * (level_b eq 0) * hold
  let reached[3] = reached[3] + (level_a eq 1) * (level_b eq 1) * (level_q eq 1)
  let reached[4] = reached[4] + la_off * (level_b eq 1) * hold
  let reached[5] = reached[5] + la_off * (level_b eq 0) * hold
  let reached[6] = reached[6] + lb_off * (level_a eq 1) * hold
  let reached[7] = reached[7] + lb_off * (level_a eq 0) * hold

  let previous_q = level_q
  let i = i + 1
end

let mismatches = mismatches + length(reached) * mean(reached eq 0)
print mismatches

* largest supply current
let iddq_max_na = vecmax(idd_na)
print iddq_max_na
.endc

.end
