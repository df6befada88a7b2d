# ==========================================================================
# Makefile  build, benches and checks of the read path
# ==========================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/trasens.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.requirements
JOBS    ?= $(shell nproc)

.PHONY: all column cell sens crossings synth stimulus requirements test check datasheet

all: synth stimulus

include mk/seq.mk
include mk/flow.mk
include mk/layout.mk
include mk/failrate.mk

# --------------------------------------------------------------------------
# Generated netlists and stimulus
# --------------------------------------------------------------------------

STIMULUS := benches/column_stimulus.inc benches/energy_stimulus.inc benches/sens_stimulus.inc
SLEEP    := benches/array_load.inc benches/pair_contents.inc benches/array_nodes.inc benches/wake_stimulus.inc

stimulus: $(STIMULUS) $(SLEEP)

$(STIMULUS) &: benches/gen_stimulus.py trasens/readorder.py
	$(PYTHON) benches/gen_stimulus.py

$(SLEEP) &: benches/gen_sleep.py benches/gen_stimulus.py trasens/readorder.py trasens/wake.py
	$(PYTHON) benches/gen_sleep.py

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

column: flow stimulus
	signoff sim $(CONFIG) column --corner tt

sens: flow $(STAMP)
	signoff sim $(CONFIG) sens --corner $(CORNER)

# The bitcell's read current, read bump and idle leakage: no row holds them,
# so signoff prints them only when asked.
cell:
	signoff sim $(CONFIG) cell --corner $(CORNER)

# Each block's shortest bench and the column where the specification's
# ranges cross, one run folder a bench and corner, outside CI. A run that
# prints no figure fails the target.
CROSS_CORNERS := fs_cold ff_cold ff_low_hot ss_bcs ff_wcs
CROSS_BENCHES := cell offset leakage retention column

crossings: flow stimulus
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo $$bench $$corner; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 \
	  > build/crossings/$$0_$$1.log 2>&1; grep "^$$0 $$1" build/crossings/$$0_$$1.log || { echo "$$0 $$1: no figures"; exit 1; }'

# --------------------------------------------------------------------------
# Datasheet
# --------------------------------------------------------------------------
# Reads a finished sign-off run and signoff/pending, and writes the tables
# that doc/datasheet.rst includes (doc/datasheet_*.rst) and its two plots.
# RUN names the run, once for every configuration or as CONFIG=NAME pairs.

RUN     ?=
SIGNOFF ?= build/signoff

datasheet: $(STAMP)
	@test -n "$(RUN)" || { echo "datasheet: name the sign-off run, RUN=NAME or RUN='trasens=NAME core=NAME'"; exit 1; }
	$(PYTHON) -m trasens.datasheet --run "$(RUN)" --signoff $(SIGNOFF) \
	  $(patsubst %,--config %,$(CONFIG) $(filter-out $(CONFIG),$(CONFIGS)))

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

requirements: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The drawn cells' sign-off needs no routed sequencer, so it runs on six
# jobs while the flow routes on two, and the read path's follows on every
# core.
check: $(STAMP) synth stimulus layout
	$(PYTHON) -m pytest -q tests
	@test "$(sort $(CONFIGS))" = "signoff/core.toml signoff/trasens.toml" || \
	  { echo "check: configurations are $(CONFIGS), expected core and trasens"; exit 1; }
	@status=0; signoff run -j 6 signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	$(MAKE) -s flow || status=1; \
	wait $$core || status=1; cat build/core_signoff.log; \
	signoff run -j $(JOBS) signoff/trasens.toml || status=1; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status
