# ==========================================================================
# flow.mk  sequencer through the kit's OpenROAD flow
# ==========================================================================

FLOW_WORK    = build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/seq/base
FLOW_ROUTE   = $(FLOW_WORK)/logs/ihp-sg13g2/seq/base/5_2_route.json
FLOW_LIBS    = $(FLOW_HOME)/platforms/ihp-sg13g2/lib
FLOW_INPUTS  = rtl/seq.sv flow/config.mk flow/seq.sdc flow/keep.tcl flow/loads.sdc
FLOW_CORES   = 2

.PHONY: flow seq_flow

flow: build/seq_routed.spice

# --------------------------------------------------------------------------
# Output loads
# --------------------------------------------------------------------------

flow/loads.sdc: flow/loads.py cells/bitcell.sp cells/precharge.sp cells/colmux.sp cells/timer.sp cells/array_sleep.sp
	python3 flow/loads.py

# --------------------------------------------------------------------------
# Synthesis to final report
# --------------------------------------------------------------------------
# The flow's own make does not see our inputs change, so every run starts
# from an empty work folder.

$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "flow: PDK_ROOT is not set"; exit 1; }
	rm -rf $(FLOW_WORK)/logs $(FLOW_WORK)/objects $(FLOW_WORK)/reports $(FLOW_WORK)/results
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(FLOW_WORK)) \
	  NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -20 $(FLOW_WORK)/flow.log; echo "flow: failed, see $(FLOW_WORK)/flow.log"; exit 1; }

$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(FLOW_ROUTE): $(FLOW_RESULTS)/6_final.odb
	@test -f $@ || { echo "flow: $@ was not written"; exit 1; }

# --------------------------------------------------------------------------
# Routed netlist with wire capacitance
# --------------------------------------------------------------------------

$(FLOW_WORK)/seq_routed.json: $(FLOW_RESULTS)/6_final.v
	TMPDIR=/tmp TERM=xterm yosys -q -l $(FLOW_WORK)/seq_routed.log \
	  -p "read_liberty -lib $(FLOW_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib; read_verilog $<; hierarchy -top seq; write_json $@"

build/seq_routed.spice: $(FLOW_WORK)/seq_routed.json $(FLOW_RESULTS)/6_final.spef rtl/to_spice.py
	python3 rtl/to_spice.py $< $(SEQ_KIT)/spice/sg13g2_stdcell.spice seq "$(SEQ_PORTS)" $@ $(FLOW_RESULTS)/6_final.spef

# --------------------------------------------------------------------------
# Figures of the routed design, one corner loaded at a time
# --------------------------------------------------------------------------

FLOW_LIB_slow = $(FLOW_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIB_fast = $(FLOW_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib

$(FLOW_WORK)/figures_%.txt: $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.spef flow/report.tcl
	@rm -f $@
	@SEQ_CORNER=$* SEQ_LIB=$(FLOW_LIB_$*) SEQ_RESULTS=$(FLOW_RESULTS) SEQ_OUT=$@ \
	  openroad -no_init -exit flow/report.tcl > $(FLOW_WORK)/figures_$*.log 2>&1 || \
	  { rm -f $@; tail -5 $(FLOW_WORK)/figures_$*.log; echo "seq_flow: report at $* failed"; exit 1; }

seq_flow: $(FLOW_WORK)/figures_slow.txt $(FLOW_WORK)/figures_fast.txt $(FLOW_ROUTE)
	@python3 -m trasens.seqflow $^
