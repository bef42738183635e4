* nor2 with the second pMOS line cut short
.subckt nor2 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B net1 sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
