yosys -import

# the merged SCL cache in the temp folder is keyed by path, so it serves a stale
# library once map.lib is rewritten at the same path
libcache -scl -disable

read_liberty -lib $::env(UDL_MAP_LIBERTY)
read_verilog $::env(UDL_DESIGN)
synth -flatten -top sta_design
abc -liberty $::env(UDL_MAP_LIBERTY) -script {+strash;map}
opt_clean
write_verilog -noattr $::env(UDL_MAPPED)
