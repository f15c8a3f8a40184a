# Sequencer testbench and reset test in Icarus
SEQ_RUNS ?= build

.PHONY: seq-tb seq-reset

seq-tb:
	$(PYTHON) -m hemqad.sequencer seq_tb --out $(SEQ_RUNS)/seq_tb

seq-reset:
	$(PYTHON) -m hemqad.sequencer seq_reset --out $(SEQ_RUNS)/seq_reset
