// evaluated by hand in the sta logic tests
module \hand (a, b, c, \in[0] , y, k, q, w);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  input \in[0] ;
  wire \in[0] ;
  output y;
  output k;
  output q;
  output w;
  wire \mid[1] ;
  wire t; /* a block comment
  over two lines */
  wire u;
  sg13g2_inv_1 i0 (
    .A(\in[0] ),
    .Y(\mid[1] )
  );
  sg13g2_nor2_1 \n1  (.A(a), .B(\mid[1] ), .Y(t));
  sg13g2_nand3_1 n2 (
    .A(t),
    .B(b),   // u is assigned below
    .C(u)
    , .Y(y)
  );
  assign u = c;
  sg13g2_nor2_1 n3 (.A(1'h1), .B(c), .Y(w));
  assign k = 1'h0;
  assign q = t;
endmodule
