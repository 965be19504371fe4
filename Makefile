# fescue-front

PYTHON ?= python3
CONFIG := signoff/fescue.toml
CONFIGS := signoff/fescue.toml signoff/fescue_amp.toml

.PHONY: all sim test pytest signoff pending sizing pair-leakage damping caparray mismatch crossings datasheet model gds layout-plot clean

all: test

# Run the main job: the 40 dB transient at typical, printing its gain
sim: gds
	signoff sim $(CONFIG) tran_40db --corner tt

# Run the project's tests, then the whole sign-off of every configuration, then print what is still open
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff: gds
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Write the gm/ID tables to build/sizing and redraw doc/plots/gmid.png
sizing:
	$(PYTHON) sizing/gmid.py

# Record the input-pair gate current and gate shot noise at tt and at ff with 70 C
pair-leakage:
	$(PYTHON) sizing/pair_leakage.py

# Sweep the damping network's Ra and Ca and print the 20 dB range's loop margins on the schematic core
damping:
	$(PYTHON) sizing/damping.py

# Type out the capacitor array netlist again
caparray:
	$(PYTHON) circuits/gen_caparray.py

# Record 20 mismatch samples of the channel benches on the extracted and the schematic core at every
# corner in doc/mismatch.md; MISMATCH_FLAGS="--corner tt --bench cm_50hz" records a part in build/mismatch
mismatch: gds
	$(PYTHON) scripts/mismatch.py $(MISMATCH_FLAGS)

# Run the crossing corners and channel cases and record them in doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

# Run the channel model at every corner and print its figures
model: gds
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 2

# Redraw the datasheet's curves in doc/plots from runs on the extracted core and the model, and write the
# figures of its bench tables to build/datasheet/figures.txt
datasheet: gds
	$(PYTHON) scripts/datasheet.py

# Draw the amplifier core into build/gds/fescue_amp.gds
gds:
	$(PYTHON) layout/fescue_amp.py

# Redraw the layout picture doc/plots/fescue_amp_layout.png
layout-plot: gds
	$(PYTHON) layout/plot.py

clean:
	rm -rf build
