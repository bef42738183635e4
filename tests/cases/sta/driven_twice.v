// two inverters drive x
module driven_twice (p0, p1, y);
  input p0;
  input p1;
  output y;
  wire x;
  sg13g2_inv_1 left (.A(p0), .Y(x));
  sg13g2_inv_1 right (.A(p1), .Y(x));
  sg13g2_nor2_1 load (.A(x), .B(p0), .Y(y));
endmodule
