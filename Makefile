# kokif build and check

PYTHON ?= python3
VENV := .venv
KOKIF := $(VENV)/bin/kokif
PYTEST := $(VENV)/bin/pytest
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

SIZING := blocks/modulator/sizing.toml
TEMPLATES := $(wildcard blocks/modulator/templates/*.j2)
CELLS := ota comparator srlatch dff tgate cmem rotator modulator
DRAWN := ota comparator srlatch dff tgate cmem rotator modulator

.PHONY: all venvs netlists cells layout extract test test-layout test-benches test-slow signoff check size clean

all: netlists layout extract

$(KOKIF) $(PYTEST) &:
	bash scripts/setup_venvs.sh

venvs: $(KOKIF)

# Render schematics
build/cells/%.spice: $(SIZING) $(TEMPLATES) $(KOKIF)
	$(KOKIF) render modulator $* --out build/cells

netlists: $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

# Refresh the committed schematics after a sizing change
cells: netlists
	cp $(addprefix build/cells/,$(addsuffix .spice,$(CELLS))) cells/

# Draw layouts
# Give each drawing its own TMPDIR, because the kit's PCells write fixed file names there
build/gds/%.gds: layout/%.py layout/sg13.py layout/matched.py $(SIZING)
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r layout/$*.py -rd sizing=$(SIZING) -rd out=$@

# The rotator stacks the drawn flip-flop, and the modulator places the other cells as drawn
build/gds/rotator.gds: build/gds/dff.gds
build/gds/modulator.gds: $(addprefix build/gds/,$(addsuffix .gds,ota comparator srlatch dff tgate cmem rotator))

layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

# Extract parasitics
build/pex/%.spice: build/gds/%.gds cells/%.spice
	bash scripts/extract.sh $*

extract: $(addprefix build/pex/,$(addsuffix .spice,$(DRAWN)))

# Run the layout tests beside the rest, since their kit DRC runs take half of the time
test: $(PYTEST) netlists
	$(MAKE) --no-print-directory -j2 test-layout test-benches

test-layout: $(PYTEST) netlists
	$(PYTEST) -v -p no:cacheprovider tests/test_layout.py

test-benches: $(PYTEST) netlists
	$(PYTEST) -v -p no:cacheprovider -m "not slow" tests --ignore=tests/test_layout.py

# The slow tests, which CI leaves out; signoff/pending names them under unbuilt:study:ota_mismatch
test-slow: $(PYTEST) netlists
	$(PYTEST) -v -s -p no:cacheprovider -m slow tests

# Sign-off reads the netlists and layouts and extracts them itself
signoff: netlists layout
	signoff run signoff/modulator.toml

check: all test signoff

# Size the modulator at every corner; the journal in build/kokif/size resumes an interrupted study
TRIALS ?= 100
WORKERS ?= 1
SEED ?= 1
size: $(KOKIF)
	$(KOKIF) size modulator --trials $(TRIALS) --workers $(WORKERS) --seed $(SEED)

clean:
	rm -rf build
