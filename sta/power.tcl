# sta -no_init -exit sta/power.tcl, with
#   UDL_LIBERTY  Liberty files, one a line, read in that order
#   UDL_CASES    a file of lines "netlist LABEL MODULE {FILE}", each followed by its
#                lines "case VECTOR PORT LEVEL PORT LEVEL ..."

# stop at the first error, with a non-zero exit status
if {[catch {
    foreach file [split [string trim $::env(UDL_LIBERTY)] "\n"] {
        read_liberty $file
    }

    set cases [open $::env(UDL_CASES)]
    set label ""
    while {[gets $cases line] >= 0} {
        switch -- [lindex $line 0] {
            netlist {
                lassign $line - label module file
                read_verilog $file
                link_design $module
            }
            case {
                set vector [lindex $line 1]
                foreach {port level} [lrange $line 2 end] {
                    set_case_analysis $level [get_ports $port]
                }
                puts "@report $label $vector"
                report_power -digits 8
                puts "@end $label $vector"
            }
            default {
                error "$::env(UDL_CASES): cannot read '$line'"
            }
        }
    }
    close $cases
} message]} {
    puts "Error: [regsub {^Error: } $message {}]"
    exit 1
}
puts "@done"
