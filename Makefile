# currentmixsplit

CONFIG := signoff/currentmixsplit.toml
BENCH ?= split
CORNER ?= tt
PYTHON ?= python3
RUN ?= of the last make signoff
JOBS ?= 2

.PHONY: all check test logic flow controller-spice model-run model-hd3 model-image layout layout-plot signoff bench sample-delay cpu schematic results plots pending clean \
	crossings crossings-run crossings-doc mismatch mismatch-run mismatch-doc

all: signoff

# Run the measurement tests, draw the layout, then the whole sign-off
check: test layout signoff

test:
	$(PYTHON) -m unittest discover -v -s tests -t .

signoff: layout
	signoff run signoff/mixers.toml
	signoff run $(CONFIG)

# Run the controller's benches, and the controller through the stock flow into build/flow
logic:
	$(PYTHON) scripts/logic.py

flow:
	flow/run.sh

# Run the model bench at tt, then the records too long for CI on its first sample
MODEL_RUN ?= build/model_run/spec/model/tt_sample_1
model-run:
	signoff sim $(CONFIG) model --corner tt -j $(JOBS) --out build/model_run

model-hd3:
	$(PYTHON) scripts/model_hd3_sweep.py $(MODEL_RUN)

model-image:
	$(PYTHON) scripts/model_image_sweep.py $(MODEL_RUN)

# Map the controller onto kit cells for the transistor-level benches
controller-spice:
	$(PYTHON) scripts/controller_spice.py

# Draw the mixers into build/layout
# A script error leaves Magic running to its end, so the GDS is checked for.
layout:
	rm -f build/layout/mixers.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixers.tcl < /dev/null
	test -f build/layout/mixers.gds

# Plot the mixers layout for the documents
layout-plot: layout
	klayout -zz -r scripts/layout_plot.py -rd gds=build/layout/mixers.gds -rd png=doc/plots/mixers_layout.png

# Run one bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Choose the converter sampling delay from a tt frontend run
sample-delay:
	signoff sim scripts/nominal.toml frontend --corner tt
	$(PYTHON) scripts/sample_delay.py build/signoff/nominal.sim.frontend/spec/frontend/tt

# Time every bench once at tt
cpu:
	$(PYTHON) scripts/bench_cpu.py $(CONFIG) tt $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Run every bench on the schematics, without mismatch, for the extraction shifts
SCHEMATIC_RUN ?= of the last make schematic
schematic:
	signoff sim $(CONFIG) $$($(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))") \
	  --schematic --samples 0 -j $(JOBS) --out build/schematic

# Regenerate the datasheet tables and plots from the last sign-off and schematic runs
results:
	$(PYTHON) scripts/results.py $(CONFIG) "$(RUN)" build/schematic/spec/values.csv "$(SCHEMATIC_RUN)"

plots:
	$(PYTHON) scripts/plots.py

# Date and commit of a long run, marked where the files that it reads differ from the commit
RUN_STAMP = $$(date -u '+%Y-%m-%d %H:%M UTC') at commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- Makefile spice benches measure signoff scripts)" || echo ' with uncommitted changes')

# Crossed corners, outside CI
CROSSINGS_CONFIG := scripts/crossings.toml
CROSSINGS_OUT := build/crossings
BLOCK_BENCHES = $(shell $(PYTHON) scripts/corners.py benches)
CROSSING_CORNERS = $(shell $(PYTHON) scripts/corners.py corners $(CROSSINGS_CONFIG))

crossings:
	$(MAKE) crossings-run
	$(MAKE) crossings-doc

# Run every block bench at one corner at a time, JOBS ngspice processes at once
crossings-run:
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	echo "$(RUN_STAMP)" > $(CROSSINGS_OUT)/run.txt
	for corner in $(CROSSING_CORNERS); do \
	  echo "crossings: $$corner"; \
	  /usr/bin/time -f "%U %S %e" -o $(CROSSINGS_OUT)/$$corner.time \
	    signoff sim $(CROSSINGS_CONFIG) $(BLOCK_BENCHES) --corner $$corner -j $(JOBS) \
	    --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1; \
	  echo $$? > $(CROSSINGS_OUT)/$$corner.status; \
	  grep -E "missed|failed" $(CROSSINGS_OUT)/$$corner.log || true; \
	done

crossings-doc:
	$(PYTHON) scripts/corners.py write $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) doc/corners.rst

# Long mismatch set, outside CI
MISMATCH_SAMPLES ?= 30
MISMATCH_OUT := build/mismatch
MISMATCH_SETS = $(shell $(PYTHON) scripts/mismatch.py sets)

mismatch:
	$(MAKE) mismatch-run
	$(MAKE) mismatch-doc

# Run each set with fixed seeds 1 to MISMATCH_SAMPLES, JOBS ngspice processes at once
mismatch-run:
	rm -rf $(MISMATCH_OUT)
	mkdir -p $(MISMATCH_OUT)
	echo "$(RUN_STAMP)" > $(MISMATCH_OUT)/run.txt
	echo $(MISMATCH_SAMPLES) > $(MISMATCH_OUT)/samples.txt
	for set in $(MISMATCH_SETS); do \
	  bench=$${set%%:*}; corner=$${set##*:}; \
	  echo "mismatch: $$bench at $$corner, $(MISMATCH_SAMPLES) samples"; \
	  command="signoff sim $(CONFIG) $$bench --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS)"; \
	  echo "$(RUN_STAMP)" > $(MISMATCH_OUT)/$${bench}_$$corner.run.txt; \
	  echo "$$command" > $(MISMATCH_OUT)/$${bench}_$$corner.cmd; \
	  /usr/bin/time -f "%U %S %e" -o $(MISMATCH_OUT)/$${bench}_$$corner.time $$command \
	    --out $(MISMATCH_OUT)/$${bench}_$$corner > $(MISMATCH_OUT)/$${bench}_$$corner.log 2>&1; \
	  echo $$? > $(MISMATCH_OUT)/$${bench}_$$corner.status; \
	  grep -E "missed|failed" $(MISMATCH_OUT)/$${bench}_$$corner.log || true; \
	done

mismatch-doc:
	$(PYTHON) scripts/mismatch.py write $(CONFIG) $(MISMATCH_OUT) doc/mismatch.rst $$(cat $(MISMATCH_OUT)/samples.txt)
