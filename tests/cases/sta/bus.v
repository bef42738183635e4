// a vector port, as write_verilog gives it without splitnets
module bus (a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  sg13g2_nor2_1 gate (.A(a[0]), .B(a[1]), .Y(y));
endmodule
