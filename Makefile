SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LADDER_ARGS := --g1 33.7e-9 --g2-ratio 1.03 --cu 2.47e-12 --cp 1.05e-12 --cout 1.25e-12 --gout 0.249e-9 0.256e-9 0.126e-9 --port 0.308e-12 0.184e-12

.PHONY: sim test pytest signoff ladder review layout yield ecg plots

# main figures of the filter at the typical corner, the benches side by side; the two-tone
# transient (function rows) is the longest run and stays in make test
SIM_BENCHES := ac noise thd power

sim: layout
	@mkdir -p build/sim; pids=""; \
	for bench in $(SIM_BENCHES); do \
		signoff sim signoff/yamfilt.toml $$bench --corner tt --samples 0 -j 2 --out build/sim/$$bench \
			> build/sim/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(SIM_BENCHES); do head -n 1 build/sim/$$bench.log; done; \
	exit $$status

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn ota (build/gds/ota.gds), the junctions of its wells (cells/ota_wells.sp, generated),
# Magic's netlist of it and that netlist with its fingers merged and its well area terms taken out,
# which the ota and filter benches simulate. The extraction runs with the reduced key emptied, since
# signoff refuses to extract while the configured netlist does not exist yet.
layout:
	$(PYTHON) layout/ota.py --wells cells/ota_wells.sp
	signoff extract -D reduced= signoff/ota.toml ota
	$(PYTHON) layout/reduce.py build/extracted/ota.spice build/reduced/ota.spice --wells cells/ota_wells.sp

signoff: layout
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# cp (bulk_pf less the four units), cout, gout and the ports' capacitance come from the ota bench at tt
# with the drawn wells, gout taken at each ota's current at mid code; g1 is ota1's gm at its current
# (1.26 Idac), which the ac bench confirmed by the cutoff at mid code; rerun after an ota change
ladder:
	$(PYTHON) -m yamfilt.ladder $(LADDER_ARGS) --write cells/ladder.sp

# the ota bench at the two extreme corners
review:
	signoff sim signoff/yamfilt.toml ota --corner ss_cold --samples 0
	signoff sim signoff/yamfilt.toml ota --corner ff_hot --samples 0

# trim yield from the model over 500 draws, the spread of the block figures from 20 mismatch samples
# of the model bench at tt; writes doc/yield.txt
yield: layout
	signoff sim signoff/yamfilt.toml model --corner tt --samples 20 -j 4 --out build/yield/samples
	$(PYTHON) -m yamfilt.trim_yield build/yield/samples/spec/model --draws 500 --seed 1 --out doc/yield.txt

# a synthetic ECG with a 300 Hz interferer through the model at tt and its trimmed code; writes
# doc/ecg.txt and doc/ecg.png, whose plot needs matplotlib in $(PYTHON)
ecg: layout
	signoff sim signoff/yamfilt.toml model --corner tt --samples 0 --out build/ecg
	$(PYTHON) -m yamfilt.ecg build/ecg/spec/model/tt/blocks_trimmed.json --out doc/ecg.txt --plot doc/ecg.png

# the datasheet's plots and table from the last sign-off run (build/signoff/yamfilt); needs matplotlib
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/yamfilt
	$(PYTHON) doc/characteristics.py build/signoff/yamfilt doc/datasheet.md
