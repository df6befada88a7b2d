# ==========================================================================
# pareto.mk  sizing sweep of the sense amplifier
# ==========================================================================

PARETO_CORNERS     ?= ff_hot ss_cold
PARETO_JOBS        ?= 2
PARETO_OFFSET_JOBS ?= 2
PARETO_POINT       ?=
PARETO_ONLY        ?=
PARETO_REUSE       ?=
POINTS             ?=

.PHONY: pareto pareto_confirm

# The design's base runs come first, then PARETO_JOBS points at a time. A
# base run holds up to four ngspice sessions and a point's sens run two. A
# point that fails fails the target; it stands in the table without
# figures, with its failure, and the front is drawn from the others.
# PARETO_REUSE=1 keeps the last sweep's finished runs and runs the rest.
pareto: flow stimulus $(STAMP)
	$(PYTHON) -m trasens.pareto sweep --corners $(PARETO_CORNERS) --jobs $(PARETO_JOBS) \
	  $(if $(PARETO_POINT),--design $(PARETO_POINT)) $(if $(PARETO_ONLY),--only $(PARETO_ONLY)) \
	  $(if $(PARETO_REUSE),--reuse)

# Named points at all five corners, reusing the sweep's runs where they
# finished. Each offset run holds PARETO_OFFSET_JOBS samples at a time.
pareto_confirm: flow stimulus $(STAMP)
	@test -n "$(POINTS)" || { echo "pareto_confirm: name the points, POINTS=\"a b c\""; exit 1; }
	$(PYTHON) -m trasens.pareto confirm $(POINTS) --jobs $(PARETO_JOBS) --offset-jobs $(PARETO_OFFSET_JOBS)
