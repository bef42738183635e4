# yosys -c sta/map.tcl, with UDL_MAP_LIBERTY, UDL_DESIGN and UDL_MAPPED naming the files
yosys -import

# keep ABC's converted library out of the shared temporary folder
libcache -scl -disable

read_liberty -lib $::env(UDL_MAP_LIBERTY)
read_verilog $::env(UDL_DESIGN)
synth -flatten -top sta_design
abc -liberty $::env(UDL_MAP_LIBERTY) -script {+strash;map}
opt_clean
write_verilog -noattr $::env(UDL_MAPPED)
