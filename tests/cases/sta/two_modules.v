// a second module after the first
module first (p0, y);
  input p0;
  output y;
  sg13g2_inv_1 gate (.A(p0), .Y(y));
endmodule

module second (p0, y);
  input p0;
  output y;
  sg13g2_inv_1 gate (.A(p0), .Y(y));
endmodule
