# Sequencer RTL compiled for Icarus, which the chain runs through d_cosim

build/qdac_seq.vvp: rtl/qdac_seq.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/qdac_seq.sv
