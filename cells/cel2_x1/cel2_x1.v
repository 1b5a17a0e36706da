module cel2_x1 (input A, input B, output reg Q);
  always @*
    if (A == B)
      Q = A;
endmodule
