PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= $(shell nproc)

.PHONY: all install build rebuild rules extract views datasheet-inputs signoff test sizing characterise cases studies codes crossings bias-tree-sizing bias-tree-crossing oscillator-netlist oscillator-sizing extracted-generator wire-resistance margins block-report hand library-sizes test-library clean

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet '.[test,datasheet]'

build:
	rm -rf build
	$(PYTHON) -m camref.build --out build --jobs $(JOBS)

# over an earlier build, as the faults do: a primitive whose Magic script is unchanged keeps
# its views, and every netlist and block is written again
rebuild:
	$(PYTHON) -m camref.build --out build --jobs $(JOBS) --keep

# the guard-ring rule and the finger sizes on every built layout; no layout at all is a failure
rules:
	@set -- build/gds/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no layout in build/gds" >&2; exit 1; fi; \
	status=0; \
	$(PYTHON_EXE) camref/rules.py "$$@" || status=1; \
	$(PYTHON_EXE) camref/fingers.py --netlists build/netlist "$$@" || status=1; \
	exit $$status

signoff:
	signoff run signoff/camref.toml

sizing:
	$(PYTHON) -m camref.sizing --out build/sizing --write

# the netlists that Magic extracts from the built layouts, as signoff simulates them
extract:
	signoff extract signoff/camref.toml current_reference generator camref
	signoff extract signoff/bias_tree.toml bias_tree
	signoff extract signoff/oscillator.toml oscillator

# the hand-over views, each compared with its committed copy by signoff's rebuilt check; the
# model is fitted to the extracted block, so `make extract` must have run
views:
	$(PYTHON) -m camref.lef --library build/mag --out build/lef
	$(PYTHON) -m camref.symbol --out build/xschem
	$(PYTHON) -m camref.datasheet --run tests/cases/datasheet --out build/views
	$(PYTHON) -m camref.model_fit --netlist build/extracted/camref.spice --out build/veriloga

# the datasheet's input, copied from the last whole `make signoff` on COMMIT
datasheet-inputs:
	$(PYTHON) -m camref.datasheet copy --from build/signoff/camref --commit $(COMMIT) --to tests/cases/datasheet

# the schematic and the netlist extracted from the built layout
characterise: extract
	$(PYTHON) -m camref.characterise --out build/characterise --write

# the simulation results of the sizing and the characterisation, which their tests run on
cases: extract
	$(PYTHON) -m tests.runs --out build/cases --jobs $(JOBS) sizing characterise

studies:
	$(PYTHON) -m camref.studies --out build/studies --write --commit $$(git rev-parse --short HEAD)

codes:
	$(PYTHON) -m camref.codes --out build/codes --write

# the bias tree's self-cascode at the 15 corner points, written to camref/sizes.toml [bias_tree]
bias-tree-sizing:
	$(PYTHON) -m camref.sizing.bias_tree --out build/sizing/bias_tree --commit $$(git rev-parse --short HEAD) --write

# the oscillator's netlist alone, without a whole build
oscillator-netlist:
	$(PYTHON) -m camref.blocks.oscillator --out build/netlist

# the oscillator's C_P from the period spread at the 21 corner points, written to
# camref/sizes.toml [oscillator] and the Sizing section of doc/oscillator.rst
oscillator-sizing:
	$(PYTHON) -m camref.sizing.oscillator --out build/sizing/oscillator --commit $$(git rev-parse --short HEAD) --write

# once, outside CI: the bias tree's dc bench where the spreads cross, on its extracted netlist
bias-tree-crossing:
	signoff extract signoff/bias_tree.toml bias_tree
	$(PYTHON) -m camref.bias_tree_report crossing --netlist build/extracted/bias_tree.spice --commit $$(git rev-parse --short HEAD) --write

# once, outside CI: the search on the schematic reference joined to the extracted generator
extracted-generator: extract
	$(PYTHON) -m camref.extracted_generator --out build/extracted_generator --commit $(COMMIT) --write

# once, outside CI: camref extracted with wire resistance against the netlist signed off
wire-resistance:
	$(PYTHON) -m camref.wire_resistance --out build/wire_resistance --commit $(COMMIT) --write

# once, outside CI: about 80 ngspice runs, four at a time
crossings:
	$(PYTHON) -m camref.crossings --out build/crossings --write

# reads the figures of the last whole `make signoff` on COMMIT
block-report:
	$(PYTHON) -m camref.block_report --commit $(COMMIT) --write

# each binding row's room, from the figures of the last whole `make signoff` on COMMIT
margins:
	$(PYTHON) -m camref.margins --commit $(COMMIT) --write

# once, outside CI: every primitive family at three sizes outside the catalogue, through drc and lvs
library-sizes:
	$(PYTHON) -m camref.library_sizes --out build/library_sizes --jobs $(JOBS) --write

# the hand equations against the calibration bench of the last signoff run
hand:
	$(PYTHON) -m camref.hand --report build/signoff/camref --write

# the three files that share the session's built library run in one pytest, every other file in
# a pytest of its own, JOBS at a time; -k runs them all and fails if any fails
LIBRARY_TESTS := tests/test_blocks.py tests/test_fingers.py tests/test_rules.py
FILE_TESTS := $(filter-out $(LIBRARY_TESTS),$(sort $(wildcard tests/test_*.py)))

test:
	$(MAKE) -k -j$(JOBS) --output-sync=target --no-print-directory test-library \
		$(FILE_TESTS:tests/%.py=test-file-%)

test-library:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(LIBRARY_TESTS)

test-file-%:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/$*.py

clean:
	rm -rf build
