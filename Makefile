# ==========================================================================
# Makefile  build, benches and checks of the read path
# ==========================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/trasens.toml
CONFIGS := $(filter-out %.limits.toml signoff/blocks.toml,$(wildcard signoff/*.toml))
STAMP   := build/.requirements
JOBS    ?= $(shell nproc)
empty   :=
space   := $(empty) $(empty)
comma   := ,

.PHONY: all column cell sens offset_mc crossings synth stimulus requirements test check datasheet

all: synth stimulus

include mk/seq.mk
include mk/flow.mk
include mk/layout.mk
include mk/failrate.mk
include mk/pareto.mk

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

# Both patterns at every corner, one run folder a corner and pattern, spread
# over JOBS cores. A run that prints no figure fails the target. A missed row
# is shown in signoff's own lines and does not fail it.
COLUMN_CORNERS := tt ss_cold ss_hot ff_hot sf_hot
COLUMN_RUNS    := build/column

column: $(STAMP) synth flow stimulus extracted
	@mkdir -p build
	@signoff sim $(CONFIG) column --corner $(subst $(space),$(comma),$(COLUMN_CORNERS)) -j $(JOBS) \
	  --out $(COLUMN_RUNS) > $(COLUMN_RUNS).log 2>&1; \
	grep '^row ' $(COLUMN_RUNS).log; \
	awk -v corners="$(COLUMN_CORNERS)" ' \
	  /^column [a-z_]+ pattern=[01]: / { \
	    corner = $$2; sub(/^[^:]*: /, ""); count = split($$0, words, ", "); \
	    for (i = 1; i <= count; i++) { split(words[i], pair, "="); found[pair[1]] = pair[2] } \
	    if (found["read_errors"] ~ /^[0-9]+$$/ && found["tcq_ns"] ~ /^[0-9.]+(e[-+]?[0-9]+)?$$/) { \
	      runs[corner]++; errors[corner] += found["read_errors"]; \
	      if (found["tcq_ns"] + 0 > tcq[corner] + 0) tcq[corner] = found["tcq_ns"] \
	    } \
	    delete found \
	  } \
	  END { \
	    status = 0; split(corners, names, " "); \
	    for (i = 1; i in names; i++) { \
	      if (runs[names[i]] == 2) printf "%-8s read_errors %d  tcq_ns %s\n", names[i], errors[names[i]], tcq[names[i]]; \
	      else { printf "%-8s no figures from both patterns\n", names[i]; status = 1 } \
	    } \
	    exit status \
	  }' $(COLUMN_RUNS).log || { echo "column: see $(COLUMN_RUNS).log"; exit 1; }

sens: flow $(STAMP) extracted
	signoff sim $(CONFIG) sens --corner $(CORNER)

# Offset sigma from many fixed-seed samples at one corner, outside CI. Seed 1
# draws samples 10001 onwards, apart from the offset row's 1 to 30.
OFFSET_SAMPLES ?= 200
OFFSET_SEED    ?= 1
OFFSET_RUNS    := build/offset_mc

offset_mc: $(STAMP) extracted
	@mkdir -p $(OFFSET_RUNS)
	@signoff sim $(CONFIG) offset --corner $(CORNER) --samples $(OFFSET_SAMPLES) --seed $(OFFSET_SEED) -j $(JOBS) \
	  --out $(OFFSET_RUNS)/$(CORNER) > $(OFFSET_RUNS)/$(CORNER).log 2>&1; \
	grep '^offset ' $(OFFSET_RUNS)/$(CORNER).log; \
	sigma=$$(sed -n 's/^row offset_sigma, [^:]*: \([0-9.eE+-]*\) mV .* sigma of $(OFFSET_SAMPLES) samples$$/\1/p' \
	  $(OFFSET_RUNS)/$(CORNER).log); \
	test -n "$$sigma" || { echo "offset_mc: no sigma at $(CORNER), see $(OFFSET_RUNS)/$(CORNER).log"; exit 1; }; \
	echo "offset_sigma_mv = $$sigma ($(CORNER), $(OFFSET_SAMPLES) samples, seed $(OFFSET_SEED))"

# The bitcell's read current, read bump and idle leakage: no row holds them,
# so signoff prints them only when asked.
cell:
	signoff sim $(CONFIG) cell --corner $(CORNER)

# Each block's shortest bench and the column where the specification's
# ranges cross, one run folder a bench and corner, outside CI. A run that
# prints no figure fails the target.
CROSS_CORNERS := fs_cold ff_cold ff_low_hot ss_bcs ff_wcs
CROSS_BENCHES := cell offset leakage retention column

crossings: flow stimulus extracted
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

# The sequencer's path tests read build/seq.spice.
test: $(STAMP) synth
	$(PYTHON) -m pytest -q tests

# The drawn cells' sign-off needs no routed sequencer, so it runs on six
# jobs while the flow routes on two, and the read path's follows on every
# core.
check: $(STAMP) synth stimulus layout extracted
	$(PYTHON) -m pytest -q tests
	@test "$(sort $(CONFIGS))" = "signoff/core.toml signoff/trasens.toml" || \
	  { echo "check: configurations are $(CONFIGS), expected core and trasens"; exit 1; }
	@status=0; signoff run -j 6 signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	$(MAKE) -s flow || status=1; \
	wait $$core || status=1; cat build/core_signoff.log; \
	signoff run -j $(JOBS) signoff/trasens.toml || status=1; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status
