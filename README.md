# dinar

dinar sizes, draws and characterises the readout of forward-biased Schottky-diode terahertz pixels. It is built on one block, the passive-pixel row readout of a 4x4 array in IHP SG13G2 at 1.2 V, after the 280 GHz imager of "Active Terahertz Imaging Using Schottky Diodes in CMOS: Array and 860-GHz Pixel" (Section II). The design is described in doc/readout.rst, and the project's review table is doc/design_review.rst.

## Getting started

On a fresh machine two commands do all the set-up. The first runs the main job, which installs the Python package and builds everything into build/ (the gm/ID tables, the sizes with their predicted figures, cell netlists, benches, Magic scripts and GDS):

    make

The second runs the unit tests, then the whole sign-off, and then holds dinar's predictions against the figures that the sign-off simulated:

    make check

Only the last line of the sign-off decides. `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and anything else is a failure. `dinar compare` runs after it and fails `make check` on a prediction more than 1 dB from the simulated figure that signoff/pending does not list.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with Jinja2, PyYAML, NumPy, KLayout's module, pytest, Matplotlib | dinar itself and its tests; Matplotlib draws the histogram of `make mc` |
| ngspice | benches and the tests' short simulations |
| magic | drawing the layouts from the kit's device generators, and extraction |
| klayout | the guard-ring rule, and the kit's DRC inside `signoff` |
| netgen | LVS inside `signoff` |
| openvaf | the Verilog-A views |
| signoff | the project's sign-off (`signoff run signoff/readout.toml`) |

The kit is IHP SG13G2, found under `$PDK_ROOT` (default /opt/pdk).

## Layout of the repository

| Path | Contents |
|---|---|
| specs/readout.yaml | the specification table, the detector model, the bus estimate, the design choices and budgets, and the channel study's sizes that the sizing starts from |
| dinar/ | the tool |
| dinar/cells/ | one folder per cell, with its sizing, its Jinja2 templates for the netlist, the Magic script and the testbenches, and the Magic procedures that every layout script sources; dinar/cells/__init__.py lists the cells in build order |
| signoff/readout.toml | the sign-off configuration, including the locked limits |
| signoff/readout.limits.toml | the specification's limits, a locked copy that is never edited |
| signoff/pending | every open item, each under its own key with its reason |
| doc/ | the design description and the review table |
| studies/ | short simulations behind decisions in the review table, and the transistor-level channel study that checks dinar's amplifier model |
| tests/ | unit tests, with their inputs in tests/cases and the planted faults' patches in tests/faults |

## Commands

| Command | Does |
|---|---|
| `make gmid` (`dinar gmid`) | sweeps the kit's devices at every corner into the gm/ID tables in build/gmid, one ngspice run per device, corner and length, spread over the cores |
| `dinar size` | reads specs/readout.yaml, checks it against the locked limits, sizes the amplifier from the gm/ID tables, and writes build/sizes.yaml with the predicted figures at every corner |
| `dinar predict` | writes the predicted figures to build/predictions.csv |
| `dinar render [CELL ...]` | writes build/cells, build/benches and build/layout from the sizes, for every cell or the ones named |
| `dinar cells` | lists the cells in build order (`--drawn`: those with a layout; `--make`: the rules that draw a subcell before the cell that places it) |
| `dinar compare` | holds build/predictions.csv against the sign-off's spec/values.csv and fails on a miss beyond 1 dB that signoff/pending does not list |
| `python3 studies/channel.py` | the channel study: the sized amplifier from the kit's devices in ngspice at every corner, beside dinar's predictions |
| `dinar guard-ring GDS [--cell CELL --within input_pair]` | the guard-ring rule on the input pair, on its own or placed in CELL |
| `make layouts` | the netlists, testbenches and GDS without the predictions, which a planted fault's rebuild uses |
| `make signoff` | `signoff run signoff/readout.toml` on what was built |
| `make compare` | `dinar compare` after the sign-off |
| `make mc` (`dinar mc`) | the amp_match testbench over 300 mismatch samples at tt with seeds 1 to 300, and its statistics and histogram in build/mc |
