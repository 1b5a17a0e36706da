// rowtest: the block that routes every logic cell of the esguard library on the row template.
// Ten stages in a chain. Stage i samples its input in a DETFF at both edges of clk, passes the flip-flop's
// output q[i] through a DICE latch that is open while g is high, joins q[i] and the latch's output l[i] in a
// C-element, and inverts the C-element's output c[i] into the next stage. With g high the latches follow the
// flip-flops and the C-elements follow both, so the chain is a shift register of ten DETFFs and y is d
// delayed by ten clock edges and inverted ten times. With g low the latches hold, and a C-element moves only
// when its flip-flop comes back to the held value. buf_x1 and buf_x2 buffer clk to the ten flip-flops, and
// inv_x2 drives y. A latch held open by tiehi_x1 passes y on to t, and a flip-flop whose D tielo_x1 holds
// low clears z at the first clock edge. tap_x1 and fill_x1 are placed by OpenROAD.
module rowtest (input clk, input g, input d, output y, output q, output l, output t, output z);
  wire [9:1] x;
  wire [8:0] qs, ls;
  wire [9:0] cs;
  wire clk_buffered, clk_tree, hi, lo;

  // clock buffers
  buf_x1 cb0 (.A(clk), .X(clk_buffered));
  buf_x2 cb1 (.A(clk_buffered), .X(clk_tree));

  detff_c_x1 ff0 (.CLK(clk_tree), .D(d), .Q(qs[0]));
  dicelat_x1 lat0 (.D(qs[0]), .G(g), .Q(ls[0]));
  cel2_x1 c0 (.A(qs[0]), .B(ls[0]), .Q(cs[0]));
  inv_x1 inv0 (.A(cs[0]), .Y(x[1]));
  detff_c_x1 ff1 (.CLK(clk_tree), .D(x[1]), .Q(qs[1]));
  dicelat_x1 lat1 (.D(qs[1]), .G(g), .Q(ls[1]));
  cel2_x1 c1 (.A(qs[1]), .B(ls[1]), .Q(cs[1]));
  inv_x1 inv1 (.A(cs[1]), .Y(x[2]));
  detff_c_x1 ff2 (.CLK(clk_tree), .D(x[2]), .Q(qs[2]));
  dicelat_x1 lat2 (.D(qs[2]), .G(g), .Q(ls[2]));
  cel2_x1 c2 (.A(qs[2]), .B(ls[2]), .Q(cs[2]));
  inv_x1 inv2 (.A(cs[2]), .Y(x[3]));
  detff_c_x1 ff3 (.CLK(clk_tree), .D(x[3]), .Q(qs[3]));
  dicelat_x1 lat3 (.D(qs[3]), .G(g), .Q(ls[3]));
  cel2_x1 c3 (.A(qs[3]), .B(ls[3]), .Q(cs[3]));
  inv_x1 inv3 (.A(cs[3]), .Y(x[4]));
  detff_c_x1 ff4 (.CLK(clk_tree), .D(x[4]), .Q(qs[4]));
  dicelat_x1 lat4 (.D(qs[4]), .G(g), .Q(ls[4]));
  cel2_x1 c4 (.A(qs[4]), .B(ls[4]), .Q(cs[4]));
  inv_x1 inv4 (.A(cs[4]), .Y(x[5]));
  detff_c_x1 ff5 (.CLK(clk_tree), .D(x[5]), .Q(qs[5]));
  dicelat_x1 lat5 (.D(qs[5]), .G(g), .Q(ls[5]));
  cel2_x1 c5 (.A(qs[5]), .B(ls[5]), .Q(cs[5]));
  inv_x1 inv5 (.A(cs[5]), .Y(x[6]));
  detff_c_x1 ff6 (.CLK(clk_tree), .D(x[6]), .Q(qs[6]));
  dicelat_x1 lat6 (.D(qs[6]), .G(g), .Q(ls[6]));
  cel2_x1 c6 (.A(qs[6]), .B(ls[6]), .Q(cs[6]));
  inv_x1 inv6 (.A(cs[6]), .Y(x[7]));
  detff_c_x1 ff7 (.CLK(clk_tree), .D(x[7]), .Q(qs[7]));
  dicelat_x1 lat7 (.D(qs[7]), .G(g), .Q(ls[7]));
  cel2_x1 c7 (.A(qs[7]), .B(ls[7]), .Q(cs[7]));
  inv_x1 inv7 (.A(cs[7]), .Y(x[8]));
  detff_c_x1 ff8 (.CLK(clk_tree), .D(x[8]), .Q(qs[8]));
  dicelat_x1 lat8 (.D(qs[8]), .G(g), .Q(ls[8]));
  cel2_x1 c8 (.A(qs[8]), .B(ls[8]), .Q(cs[8]));
  inv_x1 inv8 (.A(cs[8]), .Y(x[9]));
  detff_c_x1 ff9 (.CLK(clk_tree), .D(x[9]), .Q(q));
  dicelat_x1 lat9 (.D(q), .G(g), .Q(l));
  cel2_x1 c9 (.A(q), .B(l), .Q(cs[9]));
  inv_x2 inv9 (.A(cs[9]), .Y(y));

  // tie cells
  tiehi_x1 th (.HI(hi));
  tielo_x1 tl (.LO(lo));
  dicelat_x1 latt (.D(y), .G(hi), .Q(t));
  detff_c_x1 fft (.CLK(clk_tree), .D(lo), .Q(z));
endmodule
