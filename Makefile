PYTHON_BASE ?= $(or $(PYTHON_EXE),python3)
VENV = build/venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
BULKDRIVE = $(PYTHON) -m bulkdrive.cli

PAIRS = bulk_pair_s bulk_pair_m bulk_pair_l
MIRRORS = ratio_mirror_s ratio_mirror_m ratio_mirror_l ratio_mirror_pmos_m
CASCODES = cascode_s cascode_m cascode_l
RCS = rc_comp_s rc_comp_m rc_comp_l
RINGS = sub_ring_s sub_ring_m sub_ring_l well_ring_s well_ring_m well_ring_l
CELLS = $(PAIRS) $(MIRRORS) $(CASCODES) $(RCS) $(RINGS)
BLOCKS = ota

CORE = $(wildcard bulkdrive/*.py) bulkdrive/primitives/__init__.py
NETLISTS = $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
CELL_LAYOUTS = $(CELLS:%=build/gds/%.gds)
LAYOUTS = $(CELL_LAYOUTS) $(BLOCKS:%=build/gds/%.gds)

.DELETE_ON_ERROR:
.PHONY: all check test netlists cells layout check-layout check-cells check-blocks loop-margin signoff signoff-primitives signoff-mirror-pmos signoff-ota pending clean

all: netlists layout check-layout signoff pending

# Each stage prints its own time, so a slow stage shows in the CI log.
check: $(INSTALLED)
	@for stage in test netlists layout check-layout loop-margin signoff-primitives signoff-mirror-pmos signoff-ota; do \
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
cells: $(CELL_LAYOUTS)
layout: $(LAYOUTS)

$(PAIRS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/bulk_pair.py
	$(BULKDRIVE) netlist $* -o $@

$(PAIRS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/bulk_pair.py
	$(BULKDRIVE) layout $* -o $@

$(MIRRORS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/ratio_mirror.py
	$(BULKDRIVE) netlist $* -o $@

$(MIRRORS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/ratio_mirror.py
	$(BULKDRIVE) layout $* -o $@

$(CASCODES:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/cascode.py
	$(BULKDRIVE) netlist $* -o $@

$(CASCODES:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/cascode.py bulkdrive/primitives/ratio_mirror.py
	$(BULKDRIVE) layout $* -o $@

$(RCS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/rc_comp.py
	$(BULKDRIVE) netlist $* -o $@

$(RCS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/rc_comp.py
	$(BULKDRIVE) layout $* -o $@

$(RINGS:%=build/netlist/%.spice): build/netlist/%.spice: $(INSTALLED) $(CORE) bulkdrive/primitives/rings.py
	$(BULKDRIVE) netlist $* -o $@

$(RINGS:%=build/gds/%.gds): build/gds/%.gds: $(INSTALLED) $(CORE) bulkdrive/primitives/rings.py
	$(BULKDRIVE) layout $* -o $@

build/netlist/ota.spice: $(INSTALLED) $(CORE) blocks/ota/ota.sch
	$(BULKDRIVE) netlist ota -o $@

# The OTA's layout reads every size and unit count from its netlist.
build/gds/ota.gds: $(INSTALLED) $(CORE) $(wildcard bulkdrive/primitives/*.py) build/netlist/ota.spice
	$(BULKDRIVE) layout ota --netlist build/netlist/ota.spice -o $@

# The library's cells are checked first, since the OTA is drawn from them.
check-layout: check-cells check-blocks

check-cells: $(CELL_LAYOUTS)
	$(PYTHON) -m bulkdrive.checks.rings $(CELLS)

check-blocks: build/gds/ota.gds build/netlist/ota.spice | check-cells
	$(PYTHON) -m bulkdrive.checks.rings $(BLOCKS)
	$(PYTHON) -m bulkdrive.checks.centroid --gds build/gds/ota.gds --netlist build/netlist/ota.spice --cell ota

# The locked rows sample mismatch at tt_27 alone, so the margin of the cross-coupled
# mirrors' loop is held here at the 15 corners and over 200 samples at its peak corner, sf_85.
loop-margin: build/netlist/ota.spice
	$(PYTHON) -m bulkdrive.loop margin --samples 200 -j 2

signoff: signoff-primitives signoff-mirror-pmos signoff-ota

signoff-primitives: netlists cells
	signoff run signoff/primitives.toml

# The locked primitive list holds the NMOS mirrors alone, so the PMOS one has its own run.
signoff-mirror-pmos: build/netlist/ratio_mirror_pmos_m.spice build/gds/ratio_mirror_pmos_m.gds
	signoff run signoff/mirror-pmos.toml

# signoff judges the OTA after Magic's RC extraction of its layout, never its schematic.
signoff-ota: build/netlist/ota.spice build/gds/ota.gds
	signoff run signoff/ota.toml

pending:
	@echo "signoff/pending, what is not met or not built yet:"
	@grep -v '^#' signoff/pending

# Device sweeps, the OTA study runs, the loop gain of its mirrors and the candidates for their
# lower rows, into doc/study, and the hand checks of the OTA schematic, into doc/reports; not
# part of check.
.PHONY: sweeps study latch handcheck lower-rows
sweeps: $(INSTALLED)
	$(PYTHON) -m bulkdrive.sweeps $(SWEEPS_FLAGS)

study: $(INSTALLED)
	$(PYTHON) -m bulkdrive.study $(STUDY_FLAGS)

latch: $(INSTALLED) build/netlist/ota.spice
	$(PYTHON) -m bulkdrive.loop report -j $(JOBS)

handcheck: $(INSTALLED) build/netlist/ota.spice
	$(PYTHON) -m bulkdrive.handcheck

lower-rows: $(INSTALLED) build/netlist/ota.spice
	$(PYTHON) -m bulkdrive.lower_rows -j $(JOBS)

# The full acceptance and the crossings run outside CI, over all of the machine's cores.
# make acceptance returns at once. Its log is build/acceptance/ota-full.log, and the report
# is rendered into doc/reports when the run ends.
JOBS ?= $(shell nproc)
ACCEPTANCE = build/acceptance
ACCEPTANCE_REPORT = doc/reports/acceptance-schematic.md
CROSSINGS = ss_m20_rc_low,ff_85_rc_high,sf_m20_rc_swapped,fs_85_rc_swapped,ff_85_vdd_0v57,ff_85_rc_high_vdd_0v57
.PHONY: acceptance crossings

acceptance: $(INSTALLED) build/netlist/ota.spice
	@mkdir -p $(ACCEPTANCE)
	$(PYTHON) -m bulkdrive.acceptance stamp $(ACCEPTANCE)/stamp.json --report $(ACCEPTANCE_REPORT)
	nohup sh -c 'signoff run signoff/ota-full.toml -j $(JOBS); status=$$?; \
	  echo "signoff exit status $$status"; \
	  $(PYTHON) -m bulkdrive.acceptance report --config signoff/ota-full.toml \
	    --run build/signoff/ota-full --stamp $(ACCEPTANCE)/stamp.json --status $$status \
	    -o $(ACCEPTANCE_REPORT) && echo "wrote $(ACCEPTANCE_REPORT)"' \
	  > $(ACCEPTANCE)/ota-full.log 2>&1 < /dev/null &
	@echo "make acceptance: running in the background, log in $(ACCEPTANCE)/ota-full.log"

# signoff sim exits 1 on any miss, so only a higher status fails the target.
crossings: $(INSTALLED) build/netlist/ota.spice
	@mkdir -p build/crossings
	@signoff sim signoff/ota-crossings.toml op ac --corner $(CROSSINGS) --samples 0 --schematic \
	  -j $(JOBS) --out build/signoff/ota-crossings > build/crossings/sim.log 2>&1; status=$$?; \
	  cat build/crossings/sim.log; echo "signoff sim exit status $$status"; test $$status -le 1

# The layout report sets the CI run of the OTA, build/signoff/ota, beside the same rows on the
# schematic. signoff sim takes the benches by name, and one call runs them all. It exits 1 on
# any miss, so only a higher status fails the target.
LAYOUT_BUILD = build/layout-report
LAYOUT_REPORT = doc/reports/ota-layout.md
LAYOUT_PICTURE = doc/reports/ota-layout.png
OTA_BENCHES = op ac cmrr psrr noise slew offset ibulk
.PHONY: layout-report

layout-report: $(INSTALLED) build/netlist/ota.spice
	@test -f build/signoff/ota/report.json || { echo "make layout-report: no run in build/signoff/ota, make signoff-ota first"; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON) -m bulkdrive.acceptance stamp $(LAYOUT_BUILD)/stamp.json --report $(LAYOUT_REPORT) --report $(LAYOUT_PICTURE)
	$(PYTHON) -m bulkdrive.picture build/gds/ota.gds $(LAYOUT_PICTURE)
	@signoff sim signoff/ota.toml $(OTA_BENCHES) --schematic -j $(JOBS) --out $(LAYOUT_BUILD)/schematic \
	  > $(LAYOUT_BUILD)/sim.log 2>&1; status=$$?; \
	  echo "signoff sim exit status $$status, log in $(LAYOUT_BUILD)/sim.log"; test $$status -le 1
	$(PYTHON) -m bulkdrive.acceptance compare --config signoff/ota.toml --extracted build/signoff/ota \
	  --schematic $(LAYOUT_BUILD)/schematic --stamp $(LAYOUT_BUILD)/stamp.json --picture $(LAYOUT_PICTURE) \
	  -o $(LAYOUT_REPORT)

clean:
	rm -rf build
