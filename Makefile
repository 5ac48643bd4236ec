PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV = build/venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
BULKDRIVE = $(PYTHON) -m bulkdrive.cli

PAIRS = bulk_pair_s bulk_pair_m bulk_pair_l
RINGS = sub_ring_s sub_ring_m sub_ring_l well_ring_s well_ring_m well_ring_l
CELLS = $(PAIRS) $(RINGS)
BLOCKS = ota

CORE = $(wildcard bulkdrive/*.py) bulkdrive/primitives/__init__.py
NETLISTS = $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.DELETE_ON_ERROR:
.PHONY: all check test netlists layout check-layout signoff signoff-primitives signoff-ota pending clean

all: netlists layout check-layout signoff pending

# Each stage prints its own time, so a slow stage shows in the CI log.
check: $(INSTALLED)
	@for stage in test netlists layout check-layout signoff-primitives signoff-ota; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done
	@$(MAKE) --no-print-directory pending

$(INSTALLED): pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

netlists: $(NETLISTS)
layout: $(LAYOUTS)

$(PAIRS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/bulk_pair.py
	$(BULKDRIVE) netlist $* -o $@

$(PAIRS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/bulk_pair.py
	$(BULKDRIVE) layout $* -o $@

$(RINGS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/rings.py
	$(BULKDRIVE) netlist $* -o $@

$(RINGS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/rings.py
	$(BULKDRIVE) layout $* -o $@

build/netlist/ota.spice: $(INSTALLED) $(CORE) blocks/ota/ota.sch
	$(BULKDRIVE) netlist ota -o $@

check-layout: $(LAYOUTS)
	$(PYTHON) -m bulkdrive.checks.rings $(CELLS)

signoff: signoff-primitives signoff-ota

signoff-primitives: netlists layout
	signoff run signoff/primitives.toml

# The OTA has no layout yet, so signoff judges its schematic netlist.
signoff-ota: build/netlist/ota.spice
	signoff run signoff/ota.toml

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@grep -v '^#' signoff/pending

# Device sweeps and the OTA study runs, into doc/study, and the hand checks of the OTA
# schematic, into doc/reports; not part of check.
.PHONY: sweeps study handcheck
sweeps: $(INSTALLED)
	$(PYTHON) -m bulkdrive.sweeps $(SWEEPS_FLAGS)

study: $(INSTALLED)
	$(PYTHON) -m bulkdrive.study $(STUDY_FLAGS)

handcheck: $(INSTALLED) build/netlist/ota.spice
	$(PYTHON) -m bulkdrive.handcheck

clean:
	rm -rf build
