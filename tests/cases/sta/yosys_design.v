// mapped into yosys_mapped.v by Yosys 0.69 onto the mapping library of the seven staged cells at
// typ_1p20V_25C: yosys -q -p "read_verilog yosys_design.v; synth -flatten -top yosys_design;
// abc -liberty LIBRARY -script +strash;map; opt_clean; write_verilog -noattr yosys_mapped.v"
module yosys_design (input p0, input p1, input p2, input p3, input n0, output y, output z, output w,
                     output v, output k, output q);
  assign y = ~((p0 & p1) | (p2 & p3) | n0);
  assign z = p0 ? p1 : p2;
  assign w = ~(p0 ^ p3);
  assign v = ~(p0 & p1 & p2) | ~p3;
  assign k = 1'b0;
  assign q = p1;
endmodule
