detff_c_x1 shift chain with the second clock 120 ps late

* first and second stage
Xfirst CLK1 D Q1 VDD1 VSS detff_c_x1
Xsecond CLK2 Q1 Q2 VDD2 VSS detff_c_x1
Vdd1 VDD1 0 {vdd}
Vdd2 VDD2 0 {vdd}
Vss VSS 0 0
Cload Q2 0 23.4f

* clocks
* The half period of 4 ns holds the Liberty's clock-to-Q at ss for 0.0966 ns and 23.4 fF (0.97 ns) plus
* the worst setup in either Liberty file (1.30 ns) with 1.73 ns to spare. Edge j of CLK1 starts at
* 2 ns + 4 ns * j, rising for even j, and the same edge of CLK2 starts 120 ps later.
Vclk1 CLK1 0 pulse(0 {vdd} 2n 0.161n 0.161n 3.839n 8n)
Vclk2 CLK2 0 pulse(0 {vdd} 2.12n 0.161n 0.161n 3.839n 8n)

* data
* Edges 0 and 1 take D low and fill both stages, and edges 2 to 25 take the 24 bits
* 110010111000100110101101. Each bit is set 2.5 ns after the edge before it, past the worst hold
* (2.10 ns), and so 1.5 ns before its own edge, past the worst setup.
Vd D 0 pwl(0 0
+ 8.5n 0 8.661n {vdd} 16.5n {vdd} 16.661n 0 24.5n 0 24.661n {vdd} 28.5n {vdd} 28.661n 0
+ 32.5n 0 32.661n {vdd} 44.5n {vdd} 44.661n 0 56.5n 0 56.661n {vdd} 60.5n {vdd} 60.661n 0
+ 68.5n 0 68.661n {vdd} 76.5n {vdd} 76.661n 0 80.5n 0 80.661n {vdd} 84.5n {vdd} 84.661n 0
+ 88.5n 0 88.661n {vdd} 96.5n {vdd} 96.661n 0 100.5n 0 100.661n {vdd})

.control
tran 5p 110.2n 0 20p
let half = 0.5 * v(vdd1)[0]

* skew between the clock sources
meas tran skew trig v(clk1) val=half rise=2 targ v(clk2) val=half rise=2
let skew_ps = 1e12 * skew

* crossings of half the supply
let n = length(time)
let index = vector(n)
let t = time[0,n-2]
let q1_step = abs((v(q1)[1,n-1] gt half) - (v(q1)[0,n-2] gt half))
let clock2_step = abs((v(clk2)[1,n-1] gt half) - (v(clk2)[0,n-2] gt half))

* the bits, with D low before them
compose bits values 0 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 0 1 1 0 1 0 1 1 0 1
let high = 0.9 * v(vdd1)[0]
let low = 0.1 * v(vdd1)[0]

* judge each shift
* Q2 as CLK2 starts edge j + 2 holds what Q1 held as CLK1 started edge j + 1, the bit of edge j. A level
* between low and high in either reading counts as a mismatch.
let mismatches = 0
let missing = 0
let hold_margin = 1
let j = 2
while j lt length(bits)
  let edge = 2n + 4n * j
  let first = v(q1)[vecmax(index * (time le (edge + 4n)))]
  let second = v(q2)[vecmax(index * (time le (edge + 8.12n)))]
  let agree = (first gt high) * (second gt high) + (first lt low) * (second lt low)
  let mismatches = mismatches + 1 - agree

  * hold margin of a changing bit
  if bits[j] ne bits[j - 1]
    let after = (t ge edge) * (t lt (edge + 2.5n))
    let missing = missing + (vecmax(q1_step * after) lt 1) + (vecmax(clock2_step * after) lt 1)
    let q_index = vecmin(index[0,n-2] + (1 - q1_step * after) * n)
    let clock_index = vecmin(index[0,n-2] + (1 - clock2_step * after) * n)
    let q_slope = (v(q1)[q_index + 1] - v(q1)[q_index]) / (time[q_index + 1] - time[q_index])
    let clock_change = v(clk2)[clock_index + 1] - v(clk2)[clock_index]
    let clock_slope = clock_change / (time[clock_index + 1] - time[clock_index])
    let q_time = time[q_index] + (half - v(q1)[q_index]) / q_slope
    let clock_time = time[clock_index] + (half - v(clk2)[clock_index]) / clock_slope
    let margin = q_time - clock_time
    let hold_margin = hold_margin + (margin lt hold_margin) * (margin - hold_margin)
  end
  let j = j + 1
end
let hold_margin_ps = 1e12 * hold_margin

if missing gt 0
  echo Error: Q1 or CLK2 did not cross half the supply after an edge that changes the bit
else
  print mismatches skew_ps hold_margin_ps
end
.endc

.end
