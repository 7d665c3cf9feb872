# aldrift: `make all` builds and checks the tt slice, `make test` runs the tests
PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2

.PHONY: all setup build verify test

all: build verify

setup:
	$(PYTHON) -m pip install --quiet ".[test]"

build: setup
	aldrift build --corner $(CORNER) --jobs $(JOBS)

verify:
	aldrift verify --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider
