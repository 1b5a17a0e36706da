detff_c_x1 clock to Q at the rising and at the falling clock edge

* The operating point of the match deck in spec/match.yaml: clock and data ramps of 0.0966 ns from 20% to
* 80% (0.161 ns rail to rail) and a load of 23.4 fF on Q, the Liberty's second slew and second load.
* Thresholds at half the supply. Each figure is named by the clock edge, then the Q edge.

Xdut CLK D Q VDD VSS detff_c_x1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Cload Q 0 23.4f

* Two edges with D low set A, B and Q low. Then every half period of 5 ns is one event:
*   12 ns rising, D high:   Q rises  (tcq_rr)
*   17 ns falling, D high:  Q stays
*   22 ns rising, D low:    Q falls  (tcq_rf)
*   27 ns falling, D high:  Q rises  (tcq_fr)
*   32 ns rising, D high:   Q stays
*   37 ns falling, D low:   Q falls  (tcq_ff)
* D moves 2.5 ns before an edge and 2.5 ns after the one before, past the Liberty's setup and hold at ss.
Vclk CLK 0 pwl(0 0 2n 0 2.161n {vdd} 7n {vdd} 7.161n 0
+ 12n 0 12.161n {vdd} 17n {vdd} 17.161n 0
+ 22n 0 22.161n {vdd} 27n {vdd} 27.161n 0
+ 32n 0 32.161n {vdd} 37n {vdd} 37.161n 0)
Vd D 0 pwl(0 0 9.5n 0 9.661n {vdd} 19.5n {vdd} 19.661n 0
+ 24.5n 0 24.661n {vdd} 34.5n {vdd} 34.661n 0)

.control
tran 1p 41n 0 5p
let half = 0.5 * v(vdd)[0]

* each measure opens its window at the event's own edge, 0.5 ns before the clock crosses half the supply
meas tran tcq_rr trig v(clk) val=half rise=1 td=11.5n targ v(q) val=half rise=1 td=11.5n
meas tran tcq_rf trig v(clk) val=half rise=1 td=21.5n targ v(q) val=half fall=1 td=21.5n
meas tran tcq_fr trig v(clk) val=half fall=1 td=26.5n targ v(q) val=half rise=1 td=26.5n
meas tran tcq_ff trig v(clk) val=half fall=1 td=36.5n targ v(q) val=half fall=1 td=36.5n

let tcq_rr_ps = 1e12 * tcq_rr
let tcq_rf_ps = 1e12 * tcq_rf
let tcq_fr_ps = 1e12 * tcq_fr
let tcq_ff_ps = 1e12 * tcq_ff
print tcq_rr_ps tcq_rf_ps tcq_fr_ps tcq_ff_ps
.endc

.end
