// first and second form a combinational loop
module loop (p0, y);
  input p0;
  output y;
  wire x1;
  wire x2;
  sg13g2_nor2_1 first (.A(p0), .B(x2), .Y(x1));
  sg13g2_inv_1 second (.A(x1), .Y(x2));
  assign y = x1;
endmodule
