# HEMQAD build, simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff stimulus clean

all: build/qdac_seq.spice

include rtl/rtl.mk

# generated stimulus, committed beside its generator
stimulus:
	$(PYTHON) -m hemqad.stimulus codes > benches/codes_data.inc
	$(PYTHON) -m hemqad.stimulus stair > benches/stair_data.inc

sim: all
	signoff sim signoff/hemqad.toml codes --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration whole; signoff's last line is the verdict
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all pytest signoff
	@echo "== signoff/pending: figures and parts not yet met"
	@cat signoff/pending

clean:
	rm -rf build
