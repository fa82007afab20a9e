PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: setup qa corners test

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable '.[test]'

qa: setup
	signoff extract signoff/dalint.toml
	$(PYTHON) -m dalint.cli qa --jobs $(JOBS)

# CELLS and CORNERS (a comma-separated list, or all) may be set on the command line
corners: setup
	PYTHON=$(PYTHON) JOBS=$(JOBS) bash scripts/corners.sh

test: setup
	PYTHON=$(PYTHON) JOBS=$(JOBS) bash scripts/test.sh
