# Abiwake

Abiwake sizes the start-up clock of an energy harvester. It is proved on `relax_osc`, a relaxation oscillator on the SKY130 5 V devices that runs from the 2.5 to 5.0 V storage rail. The block contains a beta-multiplier bias with its start-up branch, a current-charged timing capacitor, two comparators and an SR latch. Abiwake reads the specification in `signoff/relax_osc.limits.toml`, characterises the kit's devices in ngspice, and writes the device sizes to `design/sizes.toml`. The schematics and layouts are generated from that file.

The first two cells, `beta_bias` and `comparator`, are sized, drawn in xschem and laid out in Magic. The rest of the block is listed in `signoff/pending`. The guides of the two cells are `doc/beta_bias.rst` and `doc/comparator.rst`. The oscillation checks of `abiwake.theory` (Barkhausen, Routh-Hurwitz, root locus, negative resistance, relaxation period, rational fit and operating region) are described in `doc/theory.rst`.

## Setting up

On a fresh machine you need two commands:

    make
    make check

`make` creates the Python environment in `.venv` and runs `abiwake size` on the project's own specification, which prints the sizing of the bias and the comparator. `make check` runs the tests, builds every schematic, netlist and layout from source, extracts the laid-out cells, runs the own cell test of `beta_bias` and the characterisation of `comparator`, and runs `signoff run signoff/relax_osc.toml`.

Both need these tools on the PATH: ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout, and `signoff`, the project's sign-off tool. The SKY130A kit must be installed under `$PDK_ROOT`. Every Python package that the project names (numpy, scipy, sympy, spicelib, jinja2, matplotlib, pytest) is installed from PyPI, so none is replaced.

## Sign-off

A design is signed off only when the last line that `signoff run signoff/relax_osc.toml` prints is `SIGNOFF PASS`. Until every part is built, the run ends in `SIGNOFF OPEN`, which means that everything that failed is listed in `signoff/pending` with its reason. CI prints that list after every run.

## Other targets

| target | what it does |
| --- | --- |
| `make sizes` | writes `design/sizes.toml` afresh from the sizing |
| `make render` | renders the committed schematics in `design/` from their templates |
| `make schematic` | renders the schematics into `build/schematic/` and netlists them with xschem |
| `make layout` | writes the Magic scripts and draws each cell in its own folder under `build/layout/`, with its GDS copied to `build/layout/CELL.gds` |
| `make extract` | extracts the laid-out cells with `signoff extract` into `build/extracted/` |
| `make celltest` | runs the own cell test of `beta_bias` on its extracted netlist |
| `make characterise` | characterises the comparator's delay, offset and input range on its extracted netlist at every corner, into `build/comparator/` |
| `make eighth` | runs the one-eighth cut of the comparator's input pairs on the schematics, into `build/eighth/` (outside CI) |
| `make test` | runs pytest |
| `make signoff` | runs `signoff run signoff/relax_osc.toml` |

## Layout of the repository

| path | contents |
| --- | --- |
| `abiwake/` | the sizing tool, its device tables, the oscillation checks, the cell test, the comparator characterisation and the Magic layout helpers |
| `design/` | `sizes.toml` and the rendered xschem schematics |
| `layout/` | layout generators that write Magic Tcl |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` written by the project, `fixtures/` taken from elsewhere and `faults/` patches |
| `doc/` | the guides of `beta_bias`, `comparator` and the oscillation checks, the design review table and the CI budget |
| `.ci/run` | the CI script |
