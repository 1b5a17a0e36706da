module dicelat_x1 (input D, input G, output reg Q);
  always @(*)
    if (G)
      Q = D;
endmodule
