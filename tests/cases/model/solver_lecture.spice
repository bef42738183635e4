* the 3-input NAND and 2-input NOR of Estimating Static Power (slide times 00:21 and 09:49), inputs A, B, C
* from the output down the nMOS stack and from VDD down the pMOS stack, sized as the kit's nand3_1 and nor2_1
.subckt lecture_nand3 Y A B C VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XPB Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XPC Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XNA Y A x1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XNB x1 B x2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XNC x2 C VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt lecture_nor2 Y A B VDD VSS
XPA x A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XPB Y B x VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
