# Sequencer synthesis into sky130_fd_sc_hd cells
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/qdac_seq.sv
synth -top qdac_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
check -assert
tee -o build/qdac_seq.stat stat -liberty $liberty

write_verilog -noattr build/qdac_seq.v
write_json build/qdac_seq.json
