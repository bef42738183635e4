// load.B reads a wire that nothing drives
module undriven (p0, y);
  input p0;
  output y;
  wire floating;
  sg13g2_nor2_1 load (.A(p0), .B(floating), .Y(y));
endmodule
