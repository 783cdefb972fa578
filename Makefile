# Abiwake build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := beta_bias comparator
# Schematics in dependency order, since the top reads the pins of the cells it places
SCHEMATICS := beta_bias comparator timing_ramp sr_latch relax_osc

.PHONY: all venv size sizes resize render schematic layout extract celltest loops characterise ramptest latchtest period eighth mc steps tempco shares test signoff check clean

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
	$(PY) -m abiwake.schematic $(SCHEMATICS)

# Netlist each schematic once its sources change, so that a fault copy redraws only what its patch touches
SCHEMATIC_SOURCES := design/sizes.toml design/templates/symbols.sch.j2 design/templates/symbol.sym.j2 \
  abiwake/schematic.py abiwake/sizes.py
build/schematic/%.spice: design/templates/%.sch.j2 $(SCHEMATIC_SOURCES) | $(VENV)/done
	$(PY) -m abiwake.schematic --output-dir build/schematic --netlist $*

# The top reads the pins of the cells it places
PLACED := $(filter-out relax_osc,$(SCHEMATICS))
build/schematic/relax_osc.spice: $(PLACED:%=build/schematic/%.spice)

schematic: $(SCHEMATICS:%=build/schematic/%.spice)

# Draw the layouts in Magic
# Each cell draws in a folder of its own, because its script deletes the .mag files it finds there.
LAYOUT_SOURCES := design/sizes.toml abiwake/magic.py abiwake/sizes.py
build/layout/%.gds: layout/%.py $(LAYOUT_SOURCES) | $(VENV)/done
	folder=build/layout/$*; mkdir -p $$folder; rm -f $@; \
	$(PY) layout/$*.py $$folder/$*.tcl design/sizes.toml || exit 1; \
	(cd $$folder && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.log 2>&1) || { tail -20 $$folder/$*.log; exit 1; }; \
	test -s $$folder/$*.gds || { echo "magic wrote no GDS of $*"; tail -20 $$folder/$*.log; exit 1; }; \
	! grep "PLACE-MISMATCH" $$folder/$*.log || exit 1; \
	cp $$folder/$*.gds $@

layout: $(CELLS:%=build/layout/%.gds)

# Extract each laid-out cell with signoff, keeping its logs apart from the sign-off report
build/extracted/%.spice: build/layout/%.gds build/schematic/%.spice
	signoff extract signoff/relax_osc.toml $* --out build/extract/$*

extract: $(CELLS:%=build/extracted/%.spice)

# Run the own cell tests on the extracted netlists
celltest: extract
	$(PY) -m abiwake.celltest beta_bias build/extracted/beta_bias.spice

# Answer the loop questions of the block at every lock corner and sf_hot_2v5, and plot the bias loop at tt
# The operating-region check takes the overshoot from the comparator delays of `make characterise`.
LOOPS_NETLIST ?= build/schematic/relax_osc.spice
loops: schematic
	$(PY) -m abiwake.loops $(LOOPS_NETLIST) --folder build/loops/runs --tables build/loops --figures doc/figures

# Characterise the comparator's delay, offset and input range on its extraction
characterise: extract
	$(PY) -m abiwake.comparator build/extracted/comparator.spice --sized

# Run the own testbench of timing_ramp on its schematic with the extracted bias
ramptest: schematic extract
	$(PY) -m abiwake.timing_ramp build/schematic/timing_ramp.spice --bias build/extracted/beta_bias.spice \
	  --delays build/comparator/delay.json --folder build/timing_ramp/runs --table build/timing_ramp/ramp

# Run the own testbench of sr_latch with timing_ramp and the extracted bias
latchtest: schematic extract
	$(PY) -m abiwake.latch build/schematic/sr_latch.spice --ramp build/schematic/timing_ramp.spice \
	  --bias build/extracted/beta_bias.spice --folder build/sr_latch/runs --table build/sr_latch/latch

# Compare the block's period from the last signoff run with the relaxation period of the cell figures
period: venv
	$(PY) -m abiwake.period

# Run the one-eighth cut of the input pairs on the schematics and on the extraction, outside CI
# The schematics lack the layout's wiring and miss the delay budget, and the cut may break other limits,
# so only a run that could not measure stops the target.
eighth: characterise
	rm -rf build/eighth && mkdir -p build/eighth/design build/eighth/project
	cp design/sizes.toml build/eighth/design/
	patch -s -d build/eighth -p1 < tests/faults/comparator_eighth.patch
	$(PY) -m abiwake.schematic --output-dir build/eighth/base --netlist comparator beta_bias
	$(PY) -m abiwake.schematic --sizes build/eighth/design/sizes.toml --output-dir build/eighth/schematic --netlist comparator
	$(PY) -m abiwake.comparator build/eighth/base/comparator.spice --bias build/eighth/base/beta_bias.spice \
	  --folder build/eighth/runs/design --table build/eighth/design; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PY) -m abiwake.comparator build/eighth/schematic/comparator.spice --bias build/eighth/base/beta_bias.spice \
	  --folder build/eighth/runs/cut --table build/eighth/cut --against build/eighth/design.json; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	git ls-files -z --cached --others --exclude-standard | rsync -a --from0 --files-from=- ./ build/eighth/project/
	patch -s -d build/eighth/project -p1 < tests/faults/comparator_eighth.patch
	$(MAKE) -C build/eighth/project VENV=$(abspath $(VENV)) -o $(abspath $(VENV))/done schematic layout extract
	$(PY) -m abiwake.comparator build/eighth/project/build/extracted/comparator.spice \
	  --folder build/eighth/runs/extracted --table build/eighth/extracted --against build/comparator/delay.json; \
	  status=$$?; [ $$status -le 1 ] || exit $$status

# Run the mismatch Monte Carlo of the freq bench with signoff sim on the schematic at tt, outside CI
SAMPLES ?= 40
mc: schematic
	$(PY) -m abiwake.montecarlo --samples $(SAMPLES) $(if $(SEED),--seed $(SEED)) --out build/mc/signoff --table build/mc/mc

# Rerun the maximum step study of the freq, supply and startup benches against a 2 ns reference, outside CI
steps: schematic
	$(PY) -m abiwake.steps --out build/steps/signoff --table build/steps/steps

# Rerun the freq and current benches at the cold and hot lock corners with every res_xhigh_po length scaled
# by the body's temperature coefficient, which ngspice drops (design review DR-11), outside CI
tempco: schematic
	$(PY) -m abiwake.resistor_tc --folder build/resistor_tc/runs --table build/resistor_tc/tc

# Run the block beside a copy built of its cells at the idd row's corners, for each cell's share of the
# supply current and each comparator's charge per period, outside CI
shares: schematic
	$(PY) -m abiwake.shares --netlist build/schematic/relax_osc.spice --folder build/shares/runs --table build/shares/shares

# Run the tests two wide, as CI has two cores
test: venv
	$(PY) -m pytest -q -n 2 tests

signoff: resize schematic layout
	signoff run signoff/relax_osc.toml

# Run the stages one after another, each timed
STAGES := test celltest characterise loops ramptest latchtest signoff period
check:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "check: $$stage took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
