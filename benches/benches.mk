# LACE benches and the charge-sharing search

SEARCH_WORK := build/search
SEARCH_COUNT := 300
SEARCH_SEED := 1
SEARCH_CORNERS := slow_1p08V_125C typ_1p20V_25C
SEARCH_RUNS := $(foreach corner,$(SEARCH_CORNERS),$(SEARCH_WORK)/$(corner)_intact.csv $(SEARCH_WORK)/$(corner)_halved.csv)
SEARCH_SOURCES := benches/search.tcl benches/lib/search.tcl benches/loads.sp char/lace.tcl char/lib/corner.tcl char/lib/spice.tcl
HALVED := $(SEARCH_WORK)/halved

.PHONY: check-benches search

check-benches:
	tclsh tests/all.tcl benches/tests

# The search is a study outside CI: make -j2 search runs the four sets side by side, four decks each
search: benches/search.md

# Halve the keeper with the fault's own patch in a copy of the project, and extract it there
$(HALVED)/build/extracted/LHGEN4_X1.spice $(HALVED)/build/extracted/INVHS_X1.spice &: tests/faults/keeper_halved_lhgen4.patch \
		cells/LHGEN4_X1/LHGEN4_X1.tcl netlist/LHGEN4_X1.spice cells/INVHS_X1/INVHS_X1.tcl netlist/INVHS_X1.spice $(TEMPLATE)
	rm -rf $(HALVED)
	mkdir -p $(HALVED)
	rsync -a --exclude /build --exclude /.git ./ $(HALVED)/
	patch -d $(HALVED) -p1 --quiet < tests/faults/keeper_halved_lhgen4.patch
	$(MAKE) --no-print-directory -C $(HALVED) build/extracted/LHGEN4_X1.spice build/extracted/INVHS_X1.spice

$(SEARCH_WORK)/%_intact.csv: build/extracted/LHGEN4_X1.spice build/extracted/INVHS_X1.spice $(SEARCH_SOURCES)
	tclsh benches/search.tcl -corner $* -keeper intact -netlists build/extracted -count $(SEARCH_COUNT) -seed $(SEARCH_SEED) -work $(SEARCH_WORK) -out $@

$(SEARCH_WORK)/%_halved.csv: $(HALVED)/build/extracted/LHGEN4_X1.spice $(HALVED)/build/extracted/INVHS_X1.spice $(SEARCH_SOURCES)
	tclsh benches/search.tcl -corner $* -keeper halved -netlists $(HALVED)/build/extracted -count $(SEARCH_COUNT) -seed $(SEARCH_SEED) -work $(SEARCH_WORK) -out $@

# Name the run by the commit of its inputs, and say so when they differ from it
SEARCH_INPUTS := cells/LHGEN4_X1 cells/INVHS_X1 netlist/LHGEN4_X1.spice netlist/INVHS_X1.spice $(SEARCH_SOURCES) benches/benches.mk
search_run = `make -j2 search` with $(SEARCH_COUNT) sequences from seed $(SEARCH_SEED) in each set, $(shell ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -n 1), \
	on the inputs of commit $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain -- $(SEARCH_INPUTS)), with uncommitted changes)

benches/search.md benches/sequences.sp &: $(SEARCH_RUNS) benches/report.tcl benches/lib/search.tcl benches/lib/report.tcl
	tclsh benches/report.tcl -page benches/search.md -bench benches/sequences.sp -run '$(search_run)' $(SEARCH_RUNS)
