# Routed blocks

BLOCK_DESIGN := lace_stage1
BLOCK_DIR := build/block/$(BLOCK_DESIGN)
BLOCK_NETLIST := $(BLOCK_DIR)/$(BLOCK_DESIGN).v
BLOCK_CELLS := $(CELLS)
BLOCK_LIBERTY ?= build/lib/lace_typ_1p20V_25C.lib
BLOCK_MODELS ?= verilog
BLOCK_VECTORS := 85536
BLOCK_TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCK_THREADS := 4
BLOCK_OUTPUTS := $(BLOCK_DIR)/6_final.odb $(BLOCK_DIR)/6_final.def $(BLOCK_DIR)/6_final.v

.PHONY: block check-block simulate-block

block: $(BLOCK_DIR)/6_final.gds

# Write the netlist
# The generator refuses a netlist that leaves out a row cell of CELLS other than the tap and fillers.
$(BLOCK_NETLIST): block/generate.tcl block/config.tcl block/block.mk
	@mkdir -p $(BLOCK_DIR)
	tclsh block/generate.tcl $(BLOCK_DESIGN) $@ $(BLOCK_CELLS)

# Place and route
# The flow stops itself on a router violation, a missing row cell or a row too far from its ties.
# The log is checked again here, and every output is removed on failure so that make cannot take a
# half-written block as up to date.
$(BLOCK_OUTPUTS) &: $(BLOCK_NETLIST) block/flow.tcl block/config.tcl block/taps.tcl $(TEMPLATE) \
		lef/lace_site.lef $(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_LIBERTY)
	@rm -f $(BLOCK_OUTPUTS)
	@echo "openroad block/flow.tcl > $(BLOCK_DIR)/flow.log"
	@BLOCK_LIBERTY=$(BLOCK_LIBERTY) BLOCK_NETLIST=$< BLOCK_OUTPUT=$(BLOCK_DIR) BLOCK_CELLS="$(BLOCK_CELLS)" \
	  openroad -no_init -threads $(BLOCK_THREADS) -exit block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1; \
	  status=$$?; grep -E '^(== )?(flow|taps):' $(BLOCK_DIR)/flow.log; \
	  if [ $$status -ne 0 ] || grep -qE '^(\[ERROR|Error)' $(BLOCK_DIR)/flow.log \
	     || ! grep -q '^flow: detailed route left 0 violations$$' $(BLOCK_DIR)/flow.log \
	     || ! grep -q '^flow: done$$' $(BLOCK_DIR)/flow.log; then \
	    tail -n 20 $(BLOCK_DIR)/flow.log; rm -f $(BLOCK_OUTPUTS) $(BLOCK_DIR)/6_final.gds; \
	    echo "block: the flow failed, see $(BLOCK_DIR)/flow.log"; exit 1; fi
	@for file in $(BLOCK_OUTPUTS); do test -s $$file || { echo "block: $$file is missing"; exit 1; }; done

# Merge the cell layouts
$(BLOCK_DIR)/6_final.gds: $(BLOCK_DIR)/6_final.def block/stream.py block/config.tcl lef/lace_site.lef \
		$(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds)
	@echo "$(BLOCK_PYTHON) block/stream.py > $(BLOCK_DIR)/stream.log"
	@span=$$(echo 'source block/config.tcl; puts $$block(tie_span)' | tclsh) && \
	  $(BLOCK_PYTHON) block/stream.py --design $(BLOCK_DESIGN) --def $< --out $@ \
	    --lef $(BLOCK_TECH_LEF) --lef lef/lace_site.lef $(BLOCK_CELLS:%=--lef build/lef/%.lef) \
	    $(BLOCK_CELLS:%=--gds build/gds/%.gds) --tap TAP --tie-span $$span \
	    > $(BLOCK_DIR)/stream.log 2>&1 || { cat $(BLOCK_DIR)/stream.log; rm -f $@; exit 1; }
	@grep '^stream:' $(BLOCK_DIR)/stream.log
	@test -s $@ || { echo "block: $@ is missing"; exit 1; }

# Simulate the netlist with the cells' models against the reference
# A vector takes 2000 ps (precharge and evaluate of 1 ns each), and the run is stopped one vector past the end.
simulate-block: $(BLOCK_NETLIST)
	tclsh block/simulate.tcl -netlist $< -models $(BLOCK_MODELS) -work $(BLOCK_DIR)/sim -top stage1_tb \
	  -vectors $(BLOCK_VECTORS) -period 2000 block/tests/ling_model.v block/tests/stage1_tb.v

check-block: simulate-block
	tclsh tests/all.tcl block/tests
