# HEMQAD build, simulation and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff stimulus clean

all: build/qdac_seq.vvp layout

include rtl/rtl.mk
include tb/tb.mk flow/flow.mk

# generated stimulus, committed beside its generator
stimulus:
	$(PYTHON) -m hemqad.stimulus codes > benches/codes_data.inc
	$(PYTHON) -m hemqad.stimulus stair > benches/stair_data.inc
	$(PYTHON) -m hemqad.stimulus core > benches/core_data.inc

sim: all
	signoff sim signoff/hemqad.toml codes --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration whole; signoff's last line is the verdict, and its output is kept beside
# the report so that the failures can be printed again after the pending list. The chain's
# configuration (hemqad) sets CI's time, so it starts first on every core, and the drawn blocks'
# configurations run one after the other beside it on one core each (-j 1), in the cores that its
# chain runs leave idle near their end and in its faults. Run at once on every core, the core's
# three chain runs shared the cores with the codes runs, which set CI's time.
CHAIN_CONFIG := signoff/hemqad.toml
BLOCK_CONFIGS := $(filter-out $(CHAIN_CONFIG),$(CONFIGS))
CHAIN_LOG := build/$(basename $(notdir $(CHAIN_CONFIG))).signoff.log

signoff: all
	@mkdir -p build; status=0; \
	signoff run $(CHAIN_CONFIG) > $(CHAIN_LOG) 2>&1 & chain=$$!; \
	for config in $(BLOCK_CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run -j 1 $$config > $$log 2>&1 || status=1; cat $$log; done; \
	wait $$chain || status=1; cat $(CHAIN_LOG); exit $$status

# the pending list is printed whatever the verdict; a failure that is not on it is printed last
test: all pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending: figures and parts not yet met"; cat signoff/pending; \
	if [ $$status -ne 0 ]; then \
		echo "== failed, and not on the pending list:"; \
		grep -h -E '^ +(fail|error) ' build/*.signoff.log | grep -v -F '[open:' || echo "(no item line; see the logs above)"; \
	fi; exit $$status

clean:
	rm -rf build

# the four codes of the codes bench as four one-code runs, under the chain's transient options and
# under the reference options, at three corners; the reference runs took up to 108 minutes with up
# to forty runs sharing 8 cores, so this is run by hand and recorded, never in CI
OPTIONS_DIR ?= build/options
OPTIONS_CORNERS ?= tt ss_cold ff_hot
OPTIONS_JOBS ?= 6
OPTIONS_CODES := 0,511,512,1023
OPTIONS_RUNS := $(foreach corner,$(OPTIONS_CORNERS),$(OPTIONS_DIR)/chosen.$(corner) $(OPTIONS_DIR)/reference.$(corner))

.PHONY: options-check options-runs stair-plot rate static-crossings $(OPTIONS_RUNS)

options-check: all
	$(MAKE) --no-print-directory -j $(OPTIONS_JOBS) options-runs
	$(PYTHON) -m hemqad.options $(OPTIONS_DIR) $(OPTIONS_CORNERS)

options-runs: $(OPTIONS_RUNS)

# each target runs four ngspice, one thread each; a failed run leaves no figure, which the
# comparison reports
$(OPTIONS_RUNS):
	@mkdir -p $(OPTIONS_DIR)
	-signoff sim benches/recorded.toml code_$(basename $(notdir $@)) --corner $(patsubst .%,%,$(suffix $@)) \
		--samples 0 --at code=$(OPTIONS_CODES) -j 4 --out $@ > $@.log 2>&1

# staircase plot from the records of a stair run
STAIR_RUN ?= build/signoff/hemqad/spec/stair/tt

stair-plot:
	$(PYTHON) -m hemqad.stair_plot $(STAIR_RUN) doc/stair.png

# the chain's rate: code 512 from power-up for 20 us at ss_cold, on one thread; the counts hold
# the budget, because the seconds follow the machine and its load
rate: all
	signoff sim benches/recorded.toml rate --corner ss_cold --samples 0 --out build/rate
	@awk '/^Transient iterations =/ {iterations = $$NF} /^Accepted timepoints =/ {accepted = $$NF} \
		/^Rejected timepoints =/ {rejected = $$NF} /^Total analysis time/ {seconds = $$NF} \
		END {if (!iterations || !accepted || !seconds) {print "rate: no rusage figures in the log"; exit 1}; \
		printf "rate: %.0f iterations, %.0f accepted and %.0f rejected timepoints per simulated microsecond; %.1f s per microsecond on this machine\n", \
		iterations / 20, accepted / 20, rejected / 20, seconds / 20}' build/rate/spec/rate/ss_cold/run.log

# drawn blocks: Magic draws them from the kit's generators, signoff extracts them
.PHONY: layout extract

layout: build/layout/qdac_core.gds build/layout/ota.gds build/layout/biquad_input.gds build/layout/biquad_network.gds \
	build/layout/shbuf_network.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl > build/layout_$*.log 2>&1 || { tail -20 build/layout_$*.log; exit 1; }

extract: layout
	signoff extract signoff/qdac_core.toml qdac_core
	for cell in biquad_input biquad_network shbuf_network; do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# the node-total test reads the extracted netlist
pytest: extract

# output noise at tt: .noise of the filter and hold in a frozen quarter plus kT/C of each switched
# capacitor, an estimate because ngspice has no periodic noise analysis; recorded, never in CI
.PHONY: noise glitch

noise:
	signoff sim benches/recorded.toml noise --corner tt --samples 0 --out build/noise

# glitch at the hold swap, full-scale settling, output common mode and power by supply, from one
# chain run of 161 us at tt (18.6 minutes on one thread), then doc/glitch.png; recorded, never in CI
GLITCH_DIR ?= build/glitch

glitch: all
	signoff sim benches/recorded.toml glitch --corner tt --samples 0 --out $(GLITCH_DIR)
	$(PYTHON) -m hemqad.glitch plot $(GLITCH_DIR)/spec/glitch/tt doc/glitch.png

# datasheet plots of the model (transfer with INL and DNL, output spectrum, filter response) from the
# records that the model bench leaves in its run folder
MODEL_RUN ?= build/signoff/hemqad/spec/model/tt

.PHONY: model-plots
model-plots:
	$(PYTHON) -m hemqad.model_plot $(MODEL_RUN) doc

# the chain's static transfer at the two low-supply hot crossings (row sfdr_static_hot_lowv); four
# chain runs of 137 us, all at once, too long for CI, so run by hand and recorded in the crossings
# document
static-crossings: all
	signoff run benches/static_crossings.toml
