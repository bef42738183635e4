// a three-state output on an instance input
module z_input (p0, p1, n0, y);
  input p0;
  input p1;
  input n0;
  output y;
  wire bus;
  sg13g2_ebufn_2 drive (.A(p0), .TE_B(p1), .Z(bus));
  sg13g2_nor2_1 load (.A(bus), .B(n0), .Y(y));
endmodule
