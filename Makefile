# sg13layout and the amplifier
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes fixed file names into the temp folder, so klayout gets its own
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) KLAYOUT_PYTHONPATH=$(CURDIR)/src klayout -zz
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/miller_opamp.toml

.PHONY: all primitives layouts schematic hand-model crossings mc cells signoff check-layout check-current antenna test clean

all: layouts signoff

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# The library's cells, then the amplifier's own from the table that opamp.schematic writes
primitives:
	$(KLAYOUT) -r scripts/build_primitives.py -rd out=build
	$(KLAYOUT) -r scripts/build_primitives.py -rd out=build -rd table=cells/opamp/cells.toml

# Then the amplifier's top cell with its route report and net table; its schematic is the committed one
layouts: primitives
	$(KLAYOUT) -r scripts/build_opamp.py -rd out=build

# The amplifier's schematic and VCE net list, from its parameter set
schematic: $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m opamp.schematic --out build/opamp

# The hand model's figures at the three corners, then its sizing from the specification, which fails
# while a target cannot be met within the supply current
hand-model: $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m opamp.hand_model
	PYTHONPATH=src $(PYTHON) -m opamp.hand_model --size

# The crossing study on the schematic, outside CI: the block's benches at the four corners that
# signoff/crossings.toml adds, without mismatch samples
CROSSINGS := slow_cold,fast_hot_low,passives_fast,passives_slow
JOBS ?= 4
crossings: schematic
	signoff sim signoff/crossings.toml op ac loop twotone --corner $(CROSSINGS) --schematic --samples 0 \
	    -j $(JOBS) --out build/crossings

# The Monte Carlo run on the schematic, outside CI: the benches at typical over RUNS mismatch samples
# of signoff's default draw (seeds 1 to RUNS), then each figure's spread over them. RUNS is checked
# when the recipe expands, so a refused value stops make before anything runs.
MC_BENCHES := op ac loop twotone
mc:
	$(if $(and $(filter 1,$(words $(RUNS))),$(filter $(shell seq 20 60),$(RUNS))),,\
	    $(error make mc takes RUNS from 20 to 60, as in make mc RUNS=60, not '$(RUNS)'))
	signoff sim signoff/miller_opamp.toml $(MC_BENCHES) --corner typical --schematic --samples $(RUNS) \
	    -j $(JOBS) --out build/montecarlo
	PYTHONPATH=src python3 -m opamp.measure.montecarlo signoff/miller_opamp.toml build/montecarlo $(MC_BENCHES) \
	    --samples $(RUNS)

# Refresh the committed schematics after a change to a primitive or to the sizing; the amplifier's cell
# table comes first, since the layouts are built from the committed one
cells: schematic
	cp build/opamp/* cells/opamp/
	$(MAKE) layouts
	cp build/spice/*.spice cells/

# The drawn block's DRC, LVS, extraction and layout fault; its rows are held to the schematic in
# miller_opamp.toml until its extracted benches fit the CI budget, so this run ends PARTIAL at best
signoff: layouts schematic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	    signoff run signoff/miller_opamp_layout.toml --only drc,lvs,pex,faults || status=1; exit $$status

# Our own geometric checks on every built cell; PYTHONPATH keeps a fault's copy on its own source. A primitive
# drawn wrong can leave the top cell unroutable, so the checks need only the primitives, and judge the top cell
# too where make layouts has built it.
check-layout: primitives $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m sg13layout.checks build/gds/*.gds

# Our own current-density check on every routed cell, against the kit's tech LEF ratings
check-current: layouts $(VENV)/installed
	@status=0; for table in build/route/*.nets.toml; do \
	    cell=$$(basename $$table .nets.toml); \
	    PYTHONPATH=src $(PYTHON) -m sg13layout.current_check build/gds/$$cell.gds $$table || status=1; \
	done; exit $$status

# The kit's antenna deck, which signoff's DRC leaves out, on every routed cell; the list is read after
# make layouts has run, and an empty one is refused
antenna: layouts $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m sg13layout.antenna --out build/antenna \
	    $(patsubst build/route/%.nets.toml,build/gds/%.gds,$(wildcard build/route/*.nets.toml))

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
