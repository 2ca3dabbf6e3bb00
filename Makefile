PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= $(shell nproc)

.PHONY: all install build rules signoff test sizing characterise studies clean

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet '.[test]'

build:
	rm -rf build
	$(PYTHON) -m camref.build --out build --jobs $(JOBS)

# the guard-ring rule on every built layout; no layout at all is a failure
rules:
	@set -- build/gds/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no layout in build/gds" >&2; exit 1; fi; \
	$(PYTHON_EXE) camref/rules.py "$$@"

signoff:
	signoff run signoff/camref.toml

sizing:
	$(PYTHON) -m camref.sizing --out build/sizing --write

characterise:
	$(PYTHON) -m camref.characterise --out build/characterise --write

studies:
	$(PYTHON) -m camref.studies --out build/studies --write

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
