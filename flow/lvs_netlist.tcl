# Final netlist of the routed block with power pins and every instance, fill and tap cells included
read_db $::env(LVS_ODB)
write_verilog -include_pwr_gnd $::env(LVS_NETLIST)
