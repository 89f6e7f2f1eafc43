# Penvane build
PYTHON ?= python3.11
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIGS := signoff/cells.toml signoff/dac8.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all build netlists signoff check-rings full-sweep gradients sizing test views clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(VENV_PYTHON) -m penvane.build --out build

netlists: $(VENV)/installed
	$(VENV_PYTHON) -m penvane.build --out build --netlists-only

# Copy the freshly written netlists over the committed views
views: netlists
	mkdir -p views/spice
	cp build/spice/*.spice views/spice/

# Require every guard ring's tap to close on its own
check-rings:
	$(VENV_PYTHON) -m penvane.checks.ring build/gds

# Run the sizing procedures and write their reports to doc/sizing
SIZING := unit_area cascode switch_timing gates drivers
sizing: $(VENV)/installed
	@for procedure in $(SIZING); do \
		$(VENV_PYTHON) -m penvane.sizing.$$procedure || exit 1; \
	done

# Write the gradient figures of every switching sequence
gradients: $(VENV)/installed
	$(VENV_PYTHON) -m penvane.primitives.sequences > doc/array_gradients.md

# Sweep every code of dac8 and check superposition over all of them, outside the CI
CORNER ?= tt
full-sweep: $(VENV)/installed
	$(VENV_PYTHON) -m penvane.measure.full_sweep --corner $(CORNER) --out build/full_sweep

signoff: build check-rings
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: $(VENV)/installed
	$(VENV_PYTHON) -m pytest -rx

clean:
	rm -rf build
