# Sequencer gate netlist for the transistor-level chain

build/qdac_seq.spice: rtl/qdac_seq.sv rtl/synth.tcl rtl/netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/qdac_seq.yosys.log -c rtl/synth.tcl
	python3 rtl/netlist.py build/qdac_seq.json $@
