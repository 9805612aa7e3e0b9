# ============================================================================
# Makefile    nilwatt flow from design point to sign-off
# ============================================================================

DESIGN ?= design/adsm.toml
CONFIG ?= signoff/adsm.toml
BENCH  ?= comparator
CORNER ?= tt

# Every step runs in the clone's own venv, made on first use from Python 3.11
# or the machine's python3. Its bin comes first on PATH, so that signoff's
# post scripts find the same interpreter.
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Put this tree's own source first, so that a patched copy runs its own code.
RUN     = PYTHONPATH=src$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON)
NILWATT = $(RUN) -m nilwatt
SIGNED  = build/signoff/$(basename $(notdir $(CONFIG)))

.NOTPARALLEL:
.PHONY: all venv emit layout bench signoff characterise size compare crossings linearity output-stage test

all: emit layout bench

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@if [ -z "$(BASE_PYTHON)" ]; then echo "make: no python3.11 or python3 on PATH" >&2; exit 1; fi
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_INPUT=1 $(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

emit: venv
	$(NILWATT) emit --design $(DESIGN)

layout: venv
	$(NILWATT) layout --design $(DESIGN)

# One bench at one corner on the schematic, through the sign-off command
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic --samples 0

signoff: venv
	signoff run $(CONFIG)

# Remake every device table and figure, about 10 core-minutes.
characterise: venv
	$(NILWATT) characterise

# The comparator's load from its targets, and the predictions beside signoff's last run
size: venv
	$(NILWATT) size --design $(DESIGN)

# Predictions beside ngspice, after a signoff run, into doc/compare.rst.
compare: venv
	$(NILWATT) compare

# The crossing corners, outside CI. The table of doc/crossings_comparator.rst
# is written whatever the verdict, and signoff's exit code is the target's.
crossings: venv
	@verdict=0; signoff run signoff/adsm_crossings.toml --only spec || verdict=$$?; \
	$(RUN) design/crossings.py $(BENCH) || exit $$?; \
	exit $$verdict

# The HD3 of the integrator's connection against m, outside CI, into doc/linearity.rst
linearity: venv
	$(RUN) design/linearity.py

# The gain of the integrator's output branch against its level below VDD, outside CI
output-stage: venv
	$(RUN) design/output_stage.py

# ----------------------------------------------------------------------------
# Tests run by CI
# ----------------------------------------------------------------------------

# Print the open items, the budget and the comparison whatever the verdict,
# then fail with signoff's exit code, or else the budget's, or else the
# comparison's.
test: venv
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
