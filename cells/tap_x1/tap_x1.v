module tap_x1 ();
endmodule
