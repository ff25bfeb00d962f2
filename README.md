# dinar

dinar sizes, draws and characterises the readout of forward-biased Schottky-diode terahertz pixels. It is built on one block, the passive-pixel row readout of a 4x4 array in IHP SG13G2 at 1.2 V, after the 280 GHz imager of "Active Terahertz Imaging Using Schottky Diodes in CMOS: Array and 860-GHz Pixel" (Section II). The design is described in doc/readout.rst, and the project's review table is doc/design_review.rst.

## Getting started

On a fresh machine two commands do all the set-up. The first runs the main job, which installs the Python package and builds every view into build/ (sizes, cell netlists, benches, Magic scripts and GDS):

    make

The second runs the unit tests and then the whole sign-off:

    make check

Only the last line of the sign-off decides. `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and anything else is a failure.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with Jinja2, PyYAML, NumPy, KLayout's module, pytest | dinar itself and its tests |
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
| specs/readout.yaml | the specification table, the detector model, the bus estimate and the starting sizes |
| dinar/ | the tool, with its Jinja2 templates for netlists, benches and Magic scripts |
| signoff/readout.toml | the sign-off configuration, including the locked limits |
| signoff/readout.limits.toml | the specification's limits, a locked copy that is never edited |
| signoff/pending | every open item, each under its own key with its reason |
| doc/ | the design description and the review table |
| studies/ | short behavioural simulations behind decisions in the review table |
| tests/ | unit tests, with their inputs in tests/cases |

## Commands

| Command | Does |
|---|---|
| `dinar size` | reads specs/readout.yaml, checks it against the locked limits, and writes build/sizes.yaml |
| `dinar render` | writes build/cells, build/benches and build/layout from the sizes |
| `dinar guard-ring GDS` | the guard-ring rule on the input pair |
| `make signoff` | `signoff run signoff/readout.toml` on what was built |
