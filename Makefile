PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
ifneq ($(PDK),ihp-sg13g2)
$(error PDK is $(PDK), but CIRMAP is drawn for ihp-sg13g2 alone; run with PDK=ihp-sg13g2)
endif
export PDK_ROOT PDK
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3

CELLS := $(shell $(PYTHON) -m cirmap.cells layout)
ifneq ($(.SHELLSTATUS),0)
$(error the cell list from $(PYTHON) -m cirmap.cells failed)
endif
SCHEMATICS := $(shell $(PYTHON) -m cirmap.cells schematic)
ifneq ($(.SHELLSTATUS),0)
$(error the schematic list from $(PYTHON) -m cirmap.cells failed)
endif
CONFIGS := dac
SOURCES := $(shell find cirmap flows -name '*.py')

timed = start=$$(date +%s); $(2); status=$$?; \
	echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all check check-centroid check-bodies test signoff clean python-packages

# a failed recipe leaves no half-written target behind
.DELETE_ON_ERROR:

all: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice) \
	build/centroid/dac_array.json

# The kit's PCell library writes a file of a fixed name under TMPDIR as it loads, so every klayout
# run gets a folder of its own, and make -j cannot race.
# A terminated make signals the recipe's shell alone, and a klayout left running would write its
# targets after make had deleted them. So klayout runs in the background, the shell passes the
# signal on and waits for klayout to end before it removes the folder.
klayout_build = tmp=$$(mktemp -d) || exit 1; trap 'kill $$pid 2>/dev/null' HUP INT TERM; \
	TMPDIR=$$tmp klayout -zz -r flows/build.py -rd cell=$(1) -rd out=build & pid=$$!; \
	wait $$pid; status=$$?; \
	while kill -0 $$pid 2>/dev/null; do wait $$pid; status=$$?; done; \
	rm -rf $$tmp; exit $$status

build/gds/%.gds build/netlist/%.spice: $(SOURCES)
	$(call klayout_build,$*)

# cells that have a schematic and no layout yet
$(SCHEMATICS:%=build/netlist/%.spice): build/netlist/%.spice: $(SOURCES)
	$(call klayout_build,$*)

# the centroid check runs on every build of the array, and its positions feed the gradient loop
build/centroid/dac_array.json: build/gds/dac_array.gds | python-packages
	$(PYTHON) -m cirmap.checks.centroid $< --cell dac_array --json $@

check-centroid: build/gds/dac_array.gds | python-packages
	@rm -f build/centroid/dac_array.json
	$(PYTHON) -m cirmap.checks.centroid $< --cell dac_array --json build/centroid/dac_array.json
	$(PYTHON) -m cirmap.models.gradient build/centroid/dac_array.json --folder build/centroid/gm_id_tt

# Python packages that the tests import, each installed when it is missing
PYTEST_PACKAGE := pytest==9.2.0
KLAYOUT_PACKAGE := klayout==0.30.8
pip_install = $(PYTHON) -m pip install --quiet --disable-pip-version-check

python-packages:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(pip_install) $(PYTEST_PACKAGE)
	@$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(pip_install) $(KLAYOUT_PACKAGE)

check: python-packages
	@$(call timed,build,$(MAKE) --no-print-directory all)
	@$(call timed,centroid,$(MAKE) --no-print-directory check-centroid)
	@$(call timed,tests,$(PYTHON) -m pytest -q tests)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	@$(call timed,bodies,$(MAKE) --no-print-directory check-bodies)
	@$(call timed,montecarlo,$(PYTHON) -m cirmap.sizing.montecarlo build/signoff/dac/report.json)

test: python-packages
	$(PYTHON) -m pytest -q tests

# signoff's LVS leaves a resistor's body terminal unchecked, so the rhigh bodies of its extracted
# netlists are read here
BODIES := dac_mirror dac_well_supply
check-bodies:
	@for cell in $(BODIES); do \
	  $(PYTHON) -m cirmap.checks.resistor_body build/signoff/dac/netlists/$$cell.spice --cell $$cell \
	    --body VDD || exit 1; \
	done

# every configuration at once; only a last line of PASS or OPEN lets the step pass
signoff: all
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  ( start=$$(date +%s); signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; \
	    echo "time signoff $$config: $$(( $$(date +%s) - start )) s" >> build/signoff-$$config.txt ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  cat build/signoff-$$config.txt; \
	  verdict=$$(grep '^SIGNOFF ' build/signoff-$$config.txt | tail -n 1); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "signoff $$config: no PASS or OPEN verdict: $${verdict:-none}"; status=1;; esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
