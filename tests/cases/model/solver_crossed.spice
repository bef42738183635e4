* an nMOS that passes VDD and a pMOS that passes VSS meet at Y, so A&!B joins the rails through on devices
.subckt solver_crossed Y A B VDD VSS
XN0 Y A VDD VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y B VSS VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
