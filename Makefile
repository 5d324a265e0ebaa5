PYTHON ?= python3
CONFIG := signoff/ctdsm.toml
CELLS := ota comparator bias
# the cells with a sizing record so far
DRAWN := ota comparator bias
RECORDED := ota comparator

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
SOURCES := $(wildcard hyaline_loop/*.py hyaline_loop/*/*.py)

.PHONY: all netlist design layout extract record size loop jitter jitter-check delay delay-check tables ring-check test signoff clean
.DELETE_ON_ERROR:

all: netlist design layout

netlist: $(NETLISTS)
design: build/netlist/design.spice
layout: $(LAYOUTS)
extract: $(EXTRACTED)

build/netlist/%.spice: xschem/%.sch xschem/%.sym sizes/%.toml $(SOURCES)
	$(PYTHON) -m hyaline_loop.cli netlist $*

# the reference's replica and resistor come from the optimiser, the units like r1 from the loop file
build/netlist/bias.spice: sizes/bias.reference.toml sizes/ctdsm.loop.toml

build/netlist/design.spice: sizes/ota.toml sizes/ota.record.toml sizes/comparator.record.toml sizes/ctdsm.loop.toml signoff/ctdsm.limits.toml $(SOURCES)
	$(PYTHON) -m hyaline_loop.cli design

# the sizing record is committed; rewrite it only when the sizes are changed on purpose
record:
	for cell in $(RECORDED); do $(PYTHON) -m hyaline_loop.cli record $$cell || exit 1; done

# the optimiser's study of ota and its reference, written into sizes/ with the sizing record from the
# schematic; about 15 minutes on 7 cores, and committed, so run it only to size again on purpose
size:
	$(PYTHON) -m hyaline_loop.cli size --calibration sizes/ota.calibration.toml --wiring sizes/ota.wiring.toml -j 7

# the loop file is committed too; the search and the limits take a few minutes on all cores
loop:
	$(PYTHON) -m hyaline_loop.cli loop

# the full jitter sweep on its four loops and its committed report, about three minutes on 8 cores
jitter:
	$(PYTHON) -m hyaline_loop.cli jitter --report doc/jitter-study.md --previous doc/jitter-study-untrimmed.md

# the short form that CI and the jitter faults run: three jitter levels a shape and kind on ctdsm,
# the largest on each other loop
jitter-check:
	$(PYTHON) -m hyaline_loop.cli jitter --short --against doc/jitter-study.md --pending signoff/pending

# the comparator delay study and its committed report: the letter's three cases and the ctdsm retiming
delay:
	$(PYTHON) -m hyaline_loop.cli delay --report doc/delay-study.md

# the same run, held against the committed report and the pending list, as CI runs it
delay-check:
	$(PYTHON) -m hyaline_loop.cli delay --against doc/delay-study.md --pending signoff/pending

# the gm/id tables and the drain-noise tables of both devices at every process and temperature, and their
# mismatch coefficients
tables:
	$(PYTHON) -m hyaline_loop.cli gmid --tables

build/gds/%.gds: build/netlist/%.spice $(SOURCES)
	$(PYTHON) -m hyaline_loop.cli layout $*

# signoff's own extraction, the netlist that the benches simulate
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract $(CONFIG) $*

ring-check: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON) -m hyaline_loop.layout.guard_ring_check build/gds/$$cell.gds $$cell || exit 1; done

test: all extract tables
	$(PYTHON) -m pytest -q

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
