# lerailsizer build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
DESIGN ?= rropamp
TOOL = $(PY) -m lerailsizer --design $(DESIGN) --jobs $(JOBS)

.PHONY: all tables size views layout resistors verify pytest signoff test clean

all: views layout

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

SIZED := build/sizing/$(DESIGN).json
SIZING_INPUTS := designs/$(DESIGN)/design.toml signoff/$(DESIGN).limits.toml \
	$(wildcard lerailsizer/sizing/*.py lerailsizer/gmid/*.py lerailsizer/cells/__init__.py \
	lerailsizer/cells/*/size.py lerailsizer/cells/*/model.py lerailsizer/spec.py lerailsizer/kit.py)

tables: $(PY)
	$(TOOL) characterise

# Sizing takes most of a minute, so it runs again only when its inputs change
$(SIZED): $(SIZING_INPUTS) | $(PY)
	$(TOOL) characterise
	$(TOOL) size

size: $(SIZED)

views: $(SIZED)
	$(TOOL) views

layout: $(SIZED)
	$(TOOL) layout

resistors: views layout
	$(TOOL) resistors

verify: views
	$(TOOL) verify --bench input
	$(TOOL) verify --bench bias
	$(TOOL) verify --bench first_stage
	$(TOOL) verify --bench ac

pytest: $(PY)
	$(PY) -m pytest -q

signoff: views layout
	signoff run signoff/$(DESIGN).toml

# The build first, so the tests can read its tables and views, then verify and the sign-off run, each stage timed
STAGES := tables size views layout resistors pytest verify signoff
test: $(PY)
	@for stage in $(STAGES); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
