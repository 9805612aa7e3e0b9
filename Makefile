# ============================================================================
# Makefile    nilwatt flow from design point to sign-off
# ============================================================================

PYTHON ?= python3
DESIGN ?= design/adsm.toml
CONFIG ?= signoff/adsm.toml
BENCH  ?= comparator
CORNER ?= tt

# Put this tree's own source first, so that a patched copy runs its own code.
RUN     = PYTHONPATH=src$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON)
NILWATT = $(RUN) -m nilwatt
SIGNED  = build/signoff/$(basename $(notdir $(CONFIG)))

.NOTPARALLEL:
.PHONY: all emit layout bench signoff characterise compare test

all: emit layout bench

# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

emit:
	$(NILWATT) emit --design $(DESIGN)

layout:
	$(NILWATT) layout --design $(DESIGN)

bench:
	$(NILWATT) bench $(BENCH) --corner $(CORNER) --config $(CONFIG)

signoff:
	signoff run $(CONFIG)

# Remake every device table and figure, about 10 core-minutes.
characterise:
	$(NILWATT) characterise

# Predictions beside ngspice, after a signoff run, into doc/compare.rst.
compare:
	$(NILWATT) compare

# ----------------------------------------------------------------------------
# Tests run by CI
# ----------------------------------------------------------------------------

# Print the open items, the budget and the comparison whatever the verdict,
# then fail with signoff's exit code, or else the budget's, or else the
# comparison's.
test:
	$(NILWATT) emit --design $(DESIGN)
	$(NILWATT) layout --design $(DESIGN)
	$(NILWATT) characterise --check
	$(RUN) -m pytest -q tests
	@verdict=0; signoff run $(CONFIG) || verdict=$$?; \
	echo "open items in signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is absent"; fi; \
	budget=0; $(NILWATT) budget $(SIGNED) || budget=$$?; \
	compared=0; $(NILWATT) compare || compared=$$?; \
	if [ $$verdict -ne 0 ]; then exit $$verdict; fi; \
	if [ $$budget -ne 0 ]; then exit $$budget; fi; \
	exit $$compared
