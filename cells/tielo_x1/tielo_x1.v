module tielo_x1 (output LO);
  assign LO = 1'b0;
endmodule
