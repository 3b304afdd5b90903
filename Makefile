# currentmixsplit

CONFIG := signoff/currentmixsplit.toml
BENCH ?= split
CORNER ?= tt
PYTHON ?= python3
RUN ?= of the last make signoff

.PHONY: all check test layout layout-plot signoff bench sample-delay cpu results plots pending clean

all: signoff

# Run the measurement tests, draw the layout, then the whole sign-off
check: test layout signoff

test:
	$(PYTHON) -m unittest discover -v -s tests -t .

signoff: layout
	signoff run signoff/mixers.toml
	signoff run $(CONFIG)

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
	$(PYTHON) scripts/bench_cpu.py $(CONFIG) tt

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Regenerate the datasheet tables and plots from the last sign-off run
results:
	$(PYTHON) scripts/results.py $(CONFIG) "$(RUN)"

plots:
	$(PYTHON) scripts/plots.py
