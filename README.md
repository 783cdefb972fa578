# Abiwake

Abiwake sizes the start-up clock of an energy harvester. It is proved on `relax_osc`, a relaxation oscillator on the SKY130 5 V devices that runs from the 2.5 to 5.0 V storage rail. The block contains a beta-multiplier bias with its start-up branch, a current-charged timing capacitor, two comparators and an SR latch. Abiwake reads the specification in `signoff/relax_osc.limits.toml`, characterises the kit's devices in ngspice, and writes the device sizes to `design/sizes.toml`. The schematics and layouts are generated from that file.

Every cell is sized and drawn in xschem, and the top schematic `relax_osc` places `beta_bias`, `timing_ramp`, `sr_latch` and two `comparator` instances. `beta_bias` and `comparator` are also laid out in Magic. The benches `freq`, `supply`, `current`, `startup` and `ripple` run on the schematic at their lock corners under `signoff run`, and `make mc` runs more Monte Carlo samples of the frequency and duty through `signoff sim`. `signoff run` also plants the block's faults from `tests/faults/` in copies of the project, each of which must fail its row. What is not built or not met yet is listed in `signoff/pending`. The guides are `doc/beta_bias.rst`, `doc/comparator.rst`, `doc/timing_ramp.rst`, `doc/sr_latch.rst` and `doc/relax_osc.rst`. The oscillation checks of `abiwake.theory` (Barkhausen, Routh-Hurwitz, root locus, negative resistance, relaxation period, rational fit and operating region) are described in `doc/theory.rst`.

## Setting up

On a fresh machine you need two commands:

    make
    make check

`make` creates the Python environment in `.venv` and runs `abiwake size` on the project's own specification, which prints the sizing of every cell. `make check` runs the tests, builds every schematic, netlist and layout from source, extracts the laid-out cells, runs the own cell test of `beta_bias`, the characterisation of `comparator`, the loop questions on the schematic of the block and the own testbenches of `timing_ramp` and `sr_latch`, runs `signoff run signoff/relax_osc.toml`, and then compares the block's period with the relaxation period computed from the cell figures. It prints the wall time of each of these stages as it ends.

Both need these tools on the PATH: ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout, and `signoff`, the project's sign-off tool. The SKY130A kit must be installed under `$PDK_ROOT`. Every Python package that the project names (numpy, scipy, sympy, spicelib, jinja2, matplotlib, pytest) is installed from PyPI, so none is replaced.

## Sign-off

A design is signed off only when the last line that `signoff run signoff/relax_osc.toml` prints is `SIGNOFF PASS`. Until every part is built, the run ends in `SIGNOFF OPEN`, which means that everything that failed is listed in `signoff/pending` with its reason. CI prints that list after every run.

## Listed misses

A test case of the project's own that fails stays in the tests and does not fail CI. It is listed in `signoff/pending` as a row `abiwake:misses:NAME`, whose reason names the case and what it measured. A weakness found by a probe or by reasoning is listed the same way. Each miss also has a row in the design review table, `doc/design_review.rst`.

## Other targets

| target | what it does |
| --- | --- |
| `make sizes` | writes `design/sizes.toml` afresh from the sizing |
| `make render` | renders the committed schematics and symbols in `design/` from their templates |
| `make schematic` | renders the schematics into `build/schematic/` and netlists them with xschem |
| `make layout` | writes the Magic scripts and draws each cell in its own folder under `build/layout/`, with its GDS copied to `build/layout/CELL.gds` |
| `make extract` | extracts the laid-out cells with `signoff extract` into `build/extracted/` |
| `make celltest` | runs the own cell test of `beta_bias` on its extracted netlist |
| `make loops` | answers the loop questions of the block at every lock corner and `sf_hot_2v5` (the bias loop at DC and AC, the latch, the relaxation with `ramp` held, and the operating region), into `build/loops/`, and plots the bias loop at `tt` into `doc/figures/`. Run `make characterise` first, because the operating-region check takes the comparator delays from it |
| `make characterise` | characterises the comparator's delay, offset and input range on its extracted netlist at every corner, into `build/comparator/` |
| `make ramptest` | runs the own testbench of `timing_ramp` (mirror ratios, switching steps, saturation over the swing) into `build/timing_ramp/` |
| `make latchtest` | runs the own testbench of `sr_latch` (delays, charge per period, both inputs asserted) into `build/sr_latch/` |
| `make period` | compares the block's period from `signoff run` with the relaxation period from the cell figures, into `build/period/` |
| `make mc` | runs `SAMPLES` mismatch samples of the freq bench (40 unless you give another number) at `tt` on the schematic with `signoff sim`, or another draw of them with `SEED=N`, and prints each sample's seed, frequency and duty, the mean, sigma over mean and worst sample, and the samples whose duty lies outside the `duty` row, into `build/mc/` (outside CI) |
| `make eighth` | runs the one-eighth cut of the comparator's input pairs on the schematics, into `build/eighth/` (outside CI) |
| `make steps` | reruns the `freq`, `supply` and `startup` benches at 2, 10, 20, 50 and 100 ns maximum steps and prints, for each figure and threshold test, its move from the 2 ns reference against a tenth of its distance to its limit, into `build/steps/` (outside CI, about 75 minutes on three cores) |
| `make tempco` | reruns the `freq` and `current` benches at the cold and hot lock corners with every `res_xhigh_po` length scaled by the body's temperature coefficient, which ngspice drops, beside the plain figures, into `build/resistor_tc/` (outside CI) |
| `make shares` | runs the block beside a copy built of its cells at the 15 corners of the `idd` row, and writes each cell's share of the supply current and each comparator's charge per period into `build/shares/` (outside CI) |
| `make test` | runs pytest two wide |
| `make signoff` | runs `signoff run signoff/relax_osc.toml` |

## Layout of the repository

| path | contents |
| --- | --- |
| `abiwake/` | the sizing tool, its device tables, the oscillation checks, the judges of the cell testbenches and the comparator characterisation, the period comparison, the rails check and `post` scripts of the benches, the Monte Carlo runner, the resistor temperature study and the Magic layout helpers |
| `design/` | `sizes.toml`, the schematic templates and the rendered xschem schematics and symbols |
| `benches/` | the ngspice decks that `signoff run` simulates |
| `testbenches/` | the cell testbenches, the comparator characterisation and the loop questions as ngspice deck templates, each rendered and run once a corner by its judge in `abiwake/` |
| `layout/` | layout generators that write Magic Tcl |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` written by the project, `fixtures/` taken from elsewhere and `faults/` patches |
| `doc/` | the guides of the cells, the block and the oscillation checks, the design review table and the CI budget, with the plots of `make loops` in `doc/figures/` |
| `.ci/run` | the CI script |
