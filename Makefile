# ------------------------------------------------------------------
# Makefile                  build, test and sign off Sailet
# ------------------------------------------------------------------
PYTHON   ?= python3
BUILD    := build
VENV     := $(BUILD)/venv
PY       := $(VENV)/bin/python
CONFIGS  := primitives scpa bias tile
SOURCES  := $(shell find sailet -name '*.py' -o -name '*.j2')
CELLS     = $(shell $(PY) -m sailet.build --list)
SCHEMATICS = $(shell $(PY) -m sailet.build --schematics)
RINGS     = $(filter substrate_ring_%,$(CELLS))
BURIED    = $(filter buried_ring_%,$(CELLS))
GUARDED   = $(filter npn_pair_% cmim_array_%,$(CELLS))
RESISTORS = $(filter rppd_string_%,$(CELLS))

.PHONY: all test install views extblock checks pytest signoff report study clean
.DELETE_ON_ERROR:

all: install views checks
	$(MAKE) signoff
	$(MAKE) report

test: install views checks pytest
	$(MAKE) signoff
	$(MAKE) report

# ---------------------------- install -----------------------------
install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------- views ------------------------------
# Every cell's netlist, Magic script and GDS, and the netlists of blocks
# not drawn yet.
views: install
	$(MAKE) $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/netlist/$(cell).spice) \
	  $(foreach cell,$(SCHEMATICS),$(BUILD)/netlist/$(cell).spice)
	$(MAKE) extblock

# Magic writes rppd without EXTBlock (111/0), which the kit's extraction
# needs to see a resistor, so this step adds it to every written GDS.
extblock:
	$(PY) -m sailet.fixups.extblock $(foreach cell,$(RESISTORS),$(BUILD)/gds/$(cell).gds)

$(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice: $(SOURCES)
	$(PY) -m sailet.build --out $(BUILD) $*

# ------------------------- own layout checks ----------------------
# signoff's lvs refuses a cell with no device, so the closed-ring check
# stands in for it on the ring-only cells (signoff/pending). An extracted
# netlist cannot show a missing guard ring, so the ring check reads the
# GDS of every HBT pair and capacitor array.
checks: views
	$(PY) -m sailet.checks.taps $(foreach cell,$(RINGS),$(BUILD)/gds/$(cell).gds)
	$(PY) -m sailet.checks.taps --tap ntap --port iso --buried $(foreach cell,$(BURIED),$(BUILD)/gds/$(cell).gds)
	$(PY) -m sailet.checks.rings $(foreach cell,$(GUARDED),$(BUILD)/gds/$(cell).gds)

# ----------------------------- tests ------------------------------
pytest: install
	$(PY) -m pytest -q tests

# ---------------------------- sign-off ----------------------------
# The configurations run side by side; each keeps its exit code and
# wall time so that report can print them all before it fails.
signoff:
	$(MAKE) -j $(words $(CONFIGS)) $(foreach config,$(CONFIGS),$(BUILD)/verdict/$(config))

$(BUILD)/verdict/%: FORCE
	@mkdir -p $(BUILD)/verdict
	@start=$$(date +%s); \
	signoff run signoff/$*.toml > $@.out 2>&1; echo $$? > $@.status; \
	echo $$(( $$(date +%s) - start )) > $@.seconds; \
	echo "signoff $*: $$(tail -n 1 $@.out) ($$(cat $@.seconds) s)"
	@touch $@

report:
	@failed=0; \
	for config in $(CONFIGS); do \
	  out=$(BUILD)/verdict/$$config.out; \
	  echo "=== signoff run signoff/$$config.toml"; \
	  if [ -f $$out ]; then cat $$out; else echo "no run of $$config"; failed=1; continue; fi; \
	  status=$$(cat $(BUILD)/verdict/$$config.status); \
	  case "$$(tail -n 1 $$out)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) failed=1;; esac; \
	  [ "$$status" = 0 ] || failed=1; \
	done; \
	echo "=== wall time"; \
	for config in $(CONFIGS); do \
	  printf '%-12s %5s s  %s\n' $$config "$$(cat $(BUILD)/verdict/$$config.seconds 2>/dev/null)" \
	    "$$(tail -n 1 $(BUILD)/verdict/$$config.out 2>/dev/null)"; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$failed

# ------------------------------ study -----------------------------
# The beta study of the unit runs in sign-off too; this target renews the
# study's tables and plots in doc/ and adds the 31-unit transients that
# check the phasor model, which cost several core-minutes each.
STUDY := $(BUILD)/study

study: views
	signoff extract signoff/scpa.toml scpa_unit
	signoff sim signoff/scpa.toml beta_study --samples 0
	$(PY) -m sailet.scpa.phasor_check --unit $(BUILD)/extracted/scpa_unit.spice --out $(STUDY)/phasor \
	  --corners tt ss_hot --codes 1 15 31 -j 6
	$(PY) -m sailet.scpa.report --beta $(BUILD)/signoff/scpa.sim.beta_study/spec/beta_study \
	  --phasor $(STUDY)/phasor --out doc

FORCE:

clean:
	rm -rf $(BUILD)
