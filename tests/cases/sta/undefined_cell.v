// sg13g2_buf_1 is not among the cells given to the evaluation
module undefined_cell (p0, y);
  input p0;
  output y;
  wire x;
  sg13g2_buf_1 buffer (.A(p0), .X(x));
  sg13g2_inv_1 load (.A(x), .Y(y));
endmodule
