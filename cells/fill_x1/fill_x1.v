module fill_x1 ();
endmodule
