dicelat_x1 truth walk: transparent while G is high, holding both values while G is low

Xdut D G Q VDD VSS dicelat_x1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cq Q 0 4f

* One edge every 4 ns from 1 ns, of G or of D, each 80 ps long. G opens at 1 ns with D low. While G is
* high D rises and falls twice; G falls with D high, and D then toggles three times; G opens with D low,
* D rises and falls, and G falls with D low, after which D toggles three times again. G opens with D
* high and closes 4 ns later, after the write from 0 to 1, and D toggles three times once more.
Vg G 0 pwl(0 0 1n 0 1.08n {vdd}
+ 17n {vdd} 17.08n 0
+ 33n 0 33.08n {vdd}
+ 45n {vdd} 45.08n 0
+ 61n 0 61.08n {vdd}
+ 65n {vdd} 65.08n 0)
Vd D 0 pwl(0 0 5n 0 5.08n {vdd}
+ 9n {vdd} 9.08n 0
+ 13n 0 13.08n {vdd}
+ 21n {vdd} 21.08n 0
+ 25n 0 25.08n {vdd}
+ 29n {vdd} 29.08n 0
+ 37n 0 37.08n {vdd}
+ 41n {vdd} 41.08n 0
+ 49n 0 49.08n {vdd}
+ 53n {vdd} 53.08n 0
+ 57n 0 57.08n {vdd}
+ 69n {vdd} 69.08n 0
+ 73n 0 73.08n {vdd}
+ 77n {vdd} 77.08n 0)

.control
tran 5p 80n 0 5p
linearize v(q) v(vdd) i(vdd)

* the edges, in order, and Q expected 1.5 ns after each: D while G is high, the value at the last fall of
* G while G is low
compose edge values 1n 5n 9n 13n 17n 21n 25n 29n 33n 37n 41n 45n 49n 53n 57n 61n 65n 69n 73n 77n
compose expected values 0 1 0 1 1 1 1 1 0 1 0 0 0 0 0 1 1 1 1 1
let settle = 1.5n

* count the misses
* Compare with lt and gt: < and > redirect output in a control section.
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let mismatches = 0
let idd_na = vector(length(edge)) * 0 - 1
let row = 0
while row lt length(edge)
  let k = floor((edge[row] + settle) / 5p + 0.5)
  let level = v(q)[k]
  let mismatches = mismatches + (expected[row] eq 1) * (level lt high) + (expected[row] eq 0) * (level gt low)

  * supply current, in nA
  * Read at the sample, where D, G and Q have been still since the edge, so Cq and the inputs draw
  * nothing from Vdd. A sample that cannot be read stays at -1.
  let idd_na[row] = -1e9 * i(vdd)[k]
  let row = row + 1
end
echo mismatches = $&mismatches

* largest supply current
let iddq_max_na = vecmax(idd_na)
echo iddq_max_na = $&iddq_max_na
.endc
