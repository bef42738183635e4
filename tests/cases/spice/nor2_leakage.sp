* udleaksheet leakage sg13g2_nor2_1 typ_1p20V_25C
.option gmin=1e-15 itl1=200 itl2=100 itl4=50
.lib cornerMOSlv.lib mos_tt

.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

xdut Y A B VDD VSS sg13g2_nor2_1
vVDD VDD 0 dc 1.2
vVSS VSS 0 dc 0
vA A 0 dc 0
vB B 0 dc 0

.control
option temp=25
alter vA dc=0
alter vB dc=0
destroy all
echo @begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=0
op
let node_0 = v(Y)
let node_1 = v(xdut.net1)
echo @row cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=0 i_VDD=$&vVDD#branch i_VSS=$&vVSS#branch i_A=$&vA#branch i_B=$&vB#branch v_Y=$&node_0 v_net1=$&node_1
alter vA dc=0
alter vB dc=1.2
destroy all
echo @begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=1
op
let node_0 = v(Y)
let node_1 = v(xdut.net1)
echo @row cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=1 i_VDD=$&vVDD#branch i_VSS=$&vVSS#branch i_A=$&vA#branch i_B=$&vB#branch v_Y=$&node_0 v_net1=$&node_1
alter vA dc=1.2
alter vB dc=0
destroy all
echo @begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=2
op
let node_0 = v(Y)
let node_1 = v(xdut.net1)
echo @row cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=2 i_VDD=$&vVDD#branch i_VSS=$&vVSS#branch i_A=$&vA#branch i_B=$&vB#branch v_Y=$&node_0 v_net1=$&node_1
alter vA dc=1.2
alter vB dc=1.2
destroy all
echo @begin cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=3
op
let node_0 = v(Y)
let node_1 = v(xdut.net1)
echo @row cell=sg13g2_nor2_1 corner=typ_1p20V_25C temp=25 state=3 i_VDD=$&vVDD#branch i_VSS=$&vVSS#branch i_A=$&vA#branch i_B=$&vB#branch v_Y=$&node_0 v_net1=$&node_1
.endc

.end
