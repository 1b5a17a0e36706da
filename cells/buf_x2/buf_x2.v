module buf_x2 (input A, output X);
  assign X = A;
endmodule
