# aberset build and sign-off

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIGS := signoff/por.toml signoff/bandgap.toml

.PHONY: all build check signoff test clean

all: build check signoff

# Set up the Python environment
$(VENV)/ready: pyproject.toml
	@echo "env: setting up $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@touch $@

# Render netlists and Tcl, run Magic
build: $(VENV)/ready
	$(VPY) -m aberset.build

# Run the PNP guard ring rule on every built cell that draws PNP units, as the build lists them
check: $(VENV)/ready
	@test -s build/pnp_cells.txt || { echo "check: build/pnp_cells.txt is missing or empty, run make build first"; exit 1; }
	$(VPY) -m aberset.rules.guard_ring $$(sed 's|.*|build/gds/&.gds|' build/pnp_cells.txt)

# Sign off every block, and fail when any one fails
signoff:
	@failed=""; for config in $(CONFIGS); do signoff run $$config || failed="$$failed $$config"; done; \
	if [ -n "$$failed" ]; then echo "signoff: failed on$$failed"; exit 1; fi

# Extract the built cells, which the resistor test simulates, then run the tests
test: $(VENV)/ready
	signoff extract signoff/por.toml
	$(VPY) -m pytest -v

clean:
	rm -rf build
