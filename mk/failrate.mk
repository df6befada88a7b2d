# ==========================================================================
# failrate.mk  error model over supply and temperature
# ==========================================================================

FAILRATE_VDD   := 1.08 1.20 1.32
FAILRATE_TEMP  := -40 27 125
FAILRATE_JOBS  ?= 3
FAILRATE_RUNS  := build/failrate

.PHONY: failrate

# One run folder a point, on the tt process. A point that fails stops the
# target before the table is written.
failrate: flow stimulus $(STAMP)
	@rm -rf $(FAILRATE_RUNS) && mkdir -p $(FAILRATE_RUNS)
	@for vdd in $(FAILRATE_VDD); do for temp in $(FAILRATE_TEMP); do echo $$vdd $$temp; done; done | \
	xargs -P $(FAILRATE_JOBS) -n 2 sh -c 'signoff sim $(CONFIG) model --corner tt --at vdd=$$0 --at temp=$$1 \
	  --out $(FAILRATE_RUNS)/vdd$$0_temp$$1 > $(FAILRATE_RUNS)/vdd$$0_temp$$1.log 2>&1 || \
	  { echo "model at $$0 V and $$1 C failed, see $(FAILRATE_RUNS)/vdd$$0_temp$$1.log"; exit 1; }'
	$(PYTHON) -m trasens.failmap $(FAILRATE_RUNS) doc/failrate.csv doc/failrate.png
