module inv_x2 (input A, output Y);
  assign Y = ~A;
endmodule
