PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: setup qa test

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable '.[test]'

qa: setup
	signoff extract signoff/dalint.toml
	$(PYTHON) -m dalint.cli qa --jobs $(JOBS)

test: setup
	PYTHON=$(PYTHON) JOBS=$(JOBS) bash scripts/test.sh
