# ==========================================================================
# Makefile  build, benches and checks of the read path
# ==========================================================================

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/trasens.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.requirements
JOBS    ?= $(shell nproc)

.PHONY: all column sens synth stimulus requirements test check

all: synth stimulus

include mk/seq.mk

# --------------------------------------------------------------------------
# Generated netlists and stimulus
# --------------------------------------------------------------------------

STIMULUS := benches/column_stimulus.inc benches/energy_stimulus.inc benches/sens_stimulus.inc

stimulus: $(STIMULUS)

$(STIMULUS) &: benches/gen_stimulus.py trasens/readorder.py
	$(PYTHON) benches/gen_stimulus.py

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

column: synth stimulus
	signoff sim $(CONFIG) column --corner tt

sens: synth $(STAMP)
	signoff sim $(CONFIG) sens --corner $(CORNER)

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

requirements: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

check: $(STAMP) synth stimulus
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status
