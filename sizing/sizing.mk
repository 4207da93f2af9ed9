# LACE logical effort and sizing

SIZING_CORNER := slow_1p08V_125C
SIZING_BUILT := build/sizing/effort.txt build/sizing/sizes.txt build/sizing/path.txt
SIZING_CHAR := char/lace.tcl $(wildcard char/lib/*.tcl)

.PHONY: sizing sizings check-sizing

sizing: $(SIZING_BUILT)

# Fit g and p of the kit's gates at both corners
build/sizing/effort.txt: sizing/effort.tcl sizing/lib/effort.tcl $(SIZING_CHAR)
	tclsh sizing/effort.tcl -work build/sizing/effort -out $@

# Size every cell against the slow corner's budgets
build/sizing/sizes.txt build/sizing/path.txt build/sizing/solution.dict &: build/sizing/effort.txt build/lib/lace_$(SIZING_CORNER).lib sizing/size.tcl sizing/lib/size.tcl sizing/lib/effort.tcl $(SIZING_CHAR)
	tclsh sizing/size.tcl -effort build/sizing/effort.txt -lib build/lib -corner $(SIZING_CORNER) -out build/sizing

# Copy fresh tables into the committed folder
sizings: $(SIZING_BUILT)
	cp $^ sizing/

check-sizing: $(SIZING_BUILT)
	tclsh tests/all.tcl sizing/tests
	tclsh sizing/effortcheck.tcl -table build/sizing/effort.txt -work build/sizing/fo4
	tclsh sizing/stagecheck.tcl -effort build/sizing/effort.txt -lib build/lib -solution build/sizing/solution.dict -work build/sizing/stage
