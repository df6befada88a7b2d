# ==========================================================================
# seq.mk  sequencer synthesis, netlist and Icarus bench
# ==========================================================================

SEQ_KIT    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_MODELS = $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_PORTS  = CLK RST_N REN A[4:0] TDONE PRE_N WL[15:0] SEL0_N SEL1_N TSTART WAKE
SEQ_TB     = tb/seq_tb.sv tb/seq_ref.sv

.PHONY: synth seq_bench

# --------------------------------------------------------------------------
# Synthesis
# --------------------------------------------------------------------------

synth: build/seq.v build/seq.spice

# Yosys's abc can hang with a long TMPDIR or a dumb terminal.
build/seq.json: rtl/seq.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "synth: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	TMPDIR=/tmp TERM=xterm BUILD=build yosys -q -l build/seq_synth.log -c rtl/synth.tcl

build/seq.v: build/seq.json
	@test -f $@ || { echo "synth: $@ was not written"; exit 1; }

build/seq.spice: build/seq.json rtl/to_spice.py
	python3 rtl/to_spice.py build/seq.json $(SEQ_KIT)/spice/sg13g2_stdcell.spice seq "$(SEQ_PORTS)" $@

# --------------------------------------------------------------------------
# Icarus bench, on the RTL and on the gate netlist
# --------------------------------------------------------------------------
# Each run must end with its SUMMARY line. A run that does not compile,
# crashes or prints no summary fails the target.

seq_bench: build/seq.v
	@test -n "$(PDK_ROOT)" || { echo "seq_bench: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/seq_tb
	@status=0; total_fail=0; total_unknown=0; \
	for run in rtl netlist; do \
	  case $$run in rtl) design=rtl/seq.sv ;; netlist) design=build/seq.v ;; esac; \
	  log=build/seq_tb/$$run.log; \
	  if ! iverilog -g2012 -s seq_tb -o build/seq_tb/$$run.vvp $(SEQ_TB) $$design $(SEQ_MODELS) \
	       > build/seq_tb/$$run.compile.log 2>&1; then \
	    echo "$$run: iverilog failed, see build/seq_tb/$$run.compile.log"; status=1; continue; \
	  fi; \
	  if ! vvp -n build/seq_tb/$$run.vvp > $$log 2>&1; then \
	    echo "$$run: vvp failed, see $$log"; status=1; continue; \
	  fi; \
	  sed -n 's/^case /'"$$run"' case /p; s/^\(miss\|unknown\) /'"$$run"' \1 /p' $$log; \
	  summary=$$(grep '^SUMMARY failures [0-9]* unknown_outputs [0-9]*$$' $$log); \
	  if [ -z "$$summary" ]; then echo "$$run: no summary in $$log"; status=1; continue; fi; \
	  set -- $$summary; \
	  total_fail=$$((total_fail + $$3)); total_unknown=$$((total_unknown + $$5)); \
	done; \
	if [ $$status -ne 0 ]; then echo "seq_bench: a run did not complete, no figures"; exit 1; fi; \
	echo "failures = $$total_fail"; \
	echo "unknown_outputs = $$total_unknown"
