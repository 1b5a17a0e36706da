C-element truth table of cel2_x1, with released inputs

Vdd vdd 0 {vdd}
Vss vss 0 0

Xdut a b q vdd vss cel2_x1
Cq q 0 5f

* input switches
* An open switch leaves its input floating on Ca or Cb at the last level driven, as a latch that turns off
* leaves a C-element input.
Sa a_drive a a_closed 0 switch
Sb b_drive b b_closed 0 switch
Ca a 0 5f
Cb b 0 5f
.model switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* drives
* One row every 4 ns: a switch moves 0.2 ns into its row, an input 0.5 ns, and Q is read 2.5 ns in.
Va a_drive 0 pwl(0 0
+ 4.5n 0 4.58n {vdd}
+ 12.5n {vdd} 12.58n 0
+ 24.5n 0 24.58n {vdd}
+ 32.5n {vdd} 32.58n 0
+ 36.5n 0 36.58n {vdd}
+ 52.5n {vdd} 52.58n 0
+ 64.5n 0 64.58n {vdd}
+ 68.5n {vdd} 68.58n 0
+ 72.5n 0 72.58n {vdd}
+ 80.5n {vdd} 80.58n 0
+ 84.5n 0 84.58n {vdd})
Vb b_drive 0 pwl(0 0
+ 8.5n 0 8.58n {vdd}
+ 16.5n {vdd} 16.58n 0
+ 20.5n 0 20.58n {vdd}
+ 28.5n {vdd} 28.58n 0
+ 40.5n 0 40.58n {vdd}
+ 44.5n {vdd} 44.58n 0
+ 48.5n 0 48.58n {vdd}
+ 56.5n {vdd} 56.58n 0
+ 60.5n 0 60.58n {vdd}
+ 76.5n {vdd} 76.58n 0)

* switch controls, 1 closed and 0 open
Vsa a_closed 0 pwl(0 1
+ 40.2n 1 40.25n 0 52.2n 0 52.25n 1
+ 56.2n 1 56.25n 0 64.2n 0 64.25n 1)
Vsb b_closed 0 pwl(0 1
+ 64.2n 1 64.25n 0 76.2n 0 76.25n 1
+ 80.2n 1 80.25n 0)

.control
tran 5p 88n 0 5p
linearize v(q) v(vdd) i(vdd)

* expected Q by row
* Rows 0 to 8 drive both inputs and enter each hold row from both sides. A floats at 1 in rows 10 to 12 and
* at 0 in rows 14 and 15, and B does the same in rows 16 to 18 and 20 and 21.
compose expected values 0 0 1 1 0 0 1 1 0 0 1 1 1 1 0 0 1 1 1 1 0 0

* count the misses
* Compare with lt and gt: < and > redirect output in a control section.
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let mismatches = 0
let idd_na = vector(length(expected)) * 0 - 1
let row = 0
while row lt length(expected)
  let k = floor((2.5n + 4n * row) / 5p + 0.5)
  let level = v(q)[k]
  let mismatches = mismatches + (expected[row] eq 1) * (level lt high) + (expected[row] eq 0) * (level gt low)

  * supply current, in nA
  * Read at the sample, 2 ns after the row's input edge, where the inputs, switches and Q are still, so
  * Cq, Ca and Cb draw nothing from Vdd. Middle nodes of the series pairs that an edge leaves floating
  * drain for tens of nanoseconds, which the reading includes. A sample that cannot be read stays at -1.
  let idd_na[row] = -1e9 * i(vdd)[k]
  let row = row + 1
end
echo mismatches = $&mismatches

* largest supply current
let iddq_max_na = vecmax(idd_na)
echo iddq_max_na = $&iddq_max_na
.endc
