# Liberty model of detff_c_x1 for esguard characterize. A route lists input vectors (CLK D) from power-up; its
# last step makes the edge that is measured, or its last two steps make the two edges of a constraint. A /0 or
# /1 on the first vector is the stored level there, and the nets after it (a and ya of latch LA, b and yb of LB,
# yq of the output stage) are set with it as nodesets. Every start has Q equal to D and both latches at Q's level,
# as the clock leaves them, so that a constraint's edge must also move the latch that D reaches first.
footprint: detff
inputs: [CLK, D]
clock: [CLK]
statetable:
  nodes: IQ
  table: "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N"
outputs:
  Q: IQ
arcs:
  - {related: CLK, pin: Q, type: rising_edge, rise: ["00/0 a=0 ya=1 b=0 yb=1 yq=1 01 11"], fall: ["01/1 a=1 ya=0 b=1 yb=0 yq=0 00 10"]}
  - {related: CLK, pin: Q, type: falling_edge, rise: ["10/0 a=0 ya=1 b=0 yb=1 yq=1 11 01"], fall: ["11/1 a=1 ya=0 b=1 yb=0 yq=0 10 00"]}
constraints:
  - {type: setup_rising, pin: D, related: CLK, rise: "00/0 a=0 ya=1 b=0 yb=1 yq=1 10 11", fall: "01/1 a=1 ya=0 b=1 yb=0 yq=0 00 10"}
  - {type: hold_rising, pin: D, related: CLK, rise: "01/1 a=1 ya=0 b=1 yb=0 yq=0 00 10 11", fall: "00/0 a=0 ya=1 b=0 yb=1 yq=1 01 11 10"}
  - {type: setup_falling, pin: D, related: CLK, rise: "10/0 a=0 ya=1 b=0 yb=1 yq=1 11 01", fall: "11/1 a=1 ya=0 b=1 yb=0 yq=0 10 00"}
  - {type: hold_falling, pin: D, related: CLK, rise: "11/1 a=1 ya=0 b=1 yb=0 yq=0 10 00 01", fall: "10/0 a=0 ya=1 b=0 yb=1 yq=1 11 01 00"}
  - {type: min_pulse_width, pin: CLK, high: "00/0 a=0 ya=1 b=0 yb=1 yq=1 01 11 01", low: "10/0 a=0 ya=1 b=0 yb=1 yq=1 11 01 11"}
quiet:
  CLK: {rise: ["00 10 00 10", "01 11 01 11"], fall: ["00 10 00", "01 11 01"]}
  D: {rise: ["00 10 11", "10 00 01"], fall: ["01 11 10", "11 01 00"]}
# Each leakage state sets the nets of both latches and of the output stage (a and ya, b and yb, yq) as nodesets,
# so that the operating point lands in that state and not in another solution of the holding latches.
leakage:
  - "00/0 a=0 ya=1 b=0 yb=1 yq=1"
  - "01/1 a=1 ya=0 b=1 yb=0 yq=0"
  - "10/0 a=0 ya=1 b=0 yb=1 yq=1"
  - "11/1 a=1 ya=0 b=1 yb=0 yq=0"
  - "11 01 00 a=0 ya=1 b=1 yb=0 yq=0"
  - "10 00 01 a=0 ya=1 b=1 yb=0 yq=1"
  - "01 11 10 a=1 ya=0 b=0 yb=1 yq=0"
  - "00 10 11 a=1 ya=0 b=0 yb=1 yq=1"
