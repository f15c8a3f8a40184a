# Stock OpenROAD flow of the sequencer on two threads, with every file it writes under the run folder
SEQ_RUNS ?= build

.PHONY: seq-flow

seq-flow:
	bash flow/seq_flow.sh $(SEQ_RUNS)/seq_flow
