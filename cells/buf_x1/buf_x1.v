module buf_x1 (input A, output X);
  assign X = A;
endmodule
