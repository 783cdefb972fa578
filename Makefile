# Abiwake build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := beta_bias

.PHONY: all venv size sizes resize render schematic layout extract celltest test signoff check clean

all: size

# Set up the environment
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/done

# Print the sizing of the project's own specification
size: venv
	$(VENV)/bin/abiwake size

# Write design/sizes.toml afresh
sizes: venv
	$(VENV)/bin/abiwake size --write design/sizes.toml

# Size again into build/ for the rebuilt check
resize: venv
	$(VENV)/bin/abiwake size --write build/design/sizes.toml

# Render and netlist the schematics
# lvs_netlist makes the top level a .subckt in the kit's lvs_format. The rcfile
# opens a TCP port for bespice, which is switched off here for batch runs.

# Render the committed schematics
render: venv
	$(PY) -m abiwake.schematic $(CELLS)

schematic: venv
	$(PY) -m abiwake.schematic --output-dir build/schematic --netlist $(CELLS)

# Draw the layouts in Magic
layout: venv
	@mkdir -p build/layout
	for cell in $(CELLS); do \
	  $(PY) layout/$$cell.py build/layout/$$cell.tcl || exit 1; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.log 2>&1) || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "magic wrote no GDS of $$cell"; tail -20 build/layout/$$cell.log; exit 1; }; \
	  ! grep "PLACE-MISMATCH" build/layout/$$cell.log || exit 1; \
	done

# Extract the laid-out cells with signoff
extract: schematic layout
	signoff extract signoff/relax_osc.toml $(CELLS)

# Run the own cell tests on the extracted netlists
celltest: extract
	$(PY) -m abiwake.celltest beta_bias build/extracted/beta_bias.spice

test: venv
	$(PY) -m pytest -q tests

signoff: resize schematic layout
	signoff run signoff/relax_osc.toml

check: test celltest signoff

clean:
	rm -rf build
