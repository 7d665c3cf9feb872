# aldrift: `make all` builds, checks and maps the tt corner of every cell, `make test` runs the tests
PYTHON ?= python3
CORNER ?= tt
JOBS ?= 2

.PHONY: all setup build verify studies test

all: build verify
	aldrift map

setup:
	$(PYTHON) -m pip install --quiet ".[test]"

build: setup
	aldrift build --corner $(CORNER) --jobs $(JOBS)

verify:
	aldrift verify --corner $(CORNER) --jobs $(JOBS)

# the calculator's tests read the fitted models, so a checkout without a build makes one first
MODELS = build/lib/$(CORNER)/summary.json

$(MODELS):
	$(MAKE) build

# The transistor-level ring Monte Carlo, 100 chips fresh and at ten years, goes into
# reports/ring_reference.csv, which is committed. aldrift verify runs every tenth chip again and
# fails when the file is stale, so run this after any change to the ring bench, ageing or kit.
# The fresh ring's error split by stage goes into reports/ring_split.md, a report only.
studies: $(MODELS)
	aldrift ring-reference --jobs $(JOBS)
	aldrift ring-split --jobs $(JOBS)

test: setup $(MODELS)
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(JOBS)
