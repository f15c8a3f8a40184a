# netgen: circuit 1 is the extracted layout, circuit 2 the final netlist over the kit's cell netlists
if {[catch {
    set layout [readnet spice $::env(LVS_LAYOUT)]
    set netlist [readnet spice $::env(LVS_CELLS)]
    readnet verilog $::env(LVS_NETLIST) $netlist
    lvs "$layout $::env(LVS_TOP)" "$netlist $::env(LVS_TOP)" $::env(LVS_SETUP) $::env(LVS_REPORT) -json
} message]} {
    puts stderr "comparison failed: $message"
    exit 1
}
exit 0
