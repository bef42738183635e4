module stage_chain (p0, p1, p2, y0, y1);
  input p0;
  input p1;
  input p2;
  output y0;
  output y1;
  wire a;
  wire b;
  sg13g2_inv_1 u0 (.A(p0), .Y(a));
  sg13g2_nor2_1 u1 (.A(a), .B(p1), .Y(b));
  sg13g2_nand3_1 u2 (.A(b), .B(p2), .C(p0), .Y(y0));
  sg13g2_inv_1 u3 (.A(y0), .Y(y1));
endmodule
