module tiehi_x1 (output HI);
  assign HI = 1'b1;
endmodule
