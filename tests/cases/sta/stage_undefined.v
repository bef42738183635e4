module stage_undefined (p0, p1, y);
  input p0;
  input p1;
  output y;
  wire a;
  sg13g2_nor2_1 u0 (.A(p0), .B(p1), .Y(a));
  sg13g2_undefined_1 u1 (.A(a), .Y(y));
endmodule
