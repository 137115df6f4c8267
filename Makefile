# Okemira build and checks

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test unit signoff pending clean

PYTHON ?= python3

test: unit signoff pending

# run the measurement tests
unit:
	$(PYTHON) -m pytest -q tests

# run every configuration, whole
signoff:
	@set -e; for config in $(RUN_CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

# print what is still open
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
