module sta_design (
    input p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15,
    output parity, select, aoi, nand3, nor2, mixed
);
    assign parity = ~(p0 ^ p1 ^ p2 ^ p3);
    assign select = p4 ? p6 : p5;
    assign aoi = ~((p7 & p8) | (p9 & p10) | p11);
    assign nand3 = ~(p12 & p13 & p14);
    assign nor2 = ~(p14 | p15);
    assign mixed = (p0 ^ p15) ? ~(p5 & p9) : (p3 | p12);
endmodule
