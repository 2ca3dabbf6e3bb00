PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all install build signoff test sizing clean

all: install build signoff

install:
	$(PYTHON) -m pip install --quiet '.[test]'

build:
	rm -rf build
	$(PYTHON) -m camref.build --out build --jobs $(JOBS)

signoff:
	signoff run signoff/camref.toml

sizing:
	$(PYTHON) -m camref.sizing --out build/sizing --write

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
