module detff_c_x1 (input CLK, input D, output reg Q);
  always @(posedge CLK or negedge CLK)
    Q <= D;
endmodule
