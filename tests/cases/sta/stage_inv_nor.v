module stage_inv_nor (p0, p1, y);
  input p0;
  input p1;
  output y;
  wire a;
  sg13g2_inv_1 u0 (.A(p0), .Y(a));
  sg13g2_nor2_1 u1 (.A(a), .B(p1), .Y(y));
endmodule
