PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DINAR = $(PYTHON) -m dinar

# the cells with a layout, in build order, as dinar/cells lists them
CELLS := $(shell $(DINAR) cells --drawn)
SOURCES = $(wildcard dinar/*.py dinar/*/*.py dinar/cells/*/*.py dinar/cells/*.tcl) \
    $(wildcard dinar/templates/*/*.j2 dinar/cells/*/*.j2 dinar/cells/*/benches/*.j2)
GMID = build/gmid/index.yaml
MC_SAMPLES = 300
MC_CORES ?= 3

.PHONY: all layouts check test signoff compare gmid mc clean
.DELETE_ON_ERROR:

all: build/.installed build/.rendered build/predictions.csv layouts

# netlists, testbenches and GDS without the predictions, for a planted fault's rebuild
layouts: build/.installed build/.rendered $(CELLS:%=build/gds/%.gds)

build/.installed: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install -q -e '.[test,mc]'
	@touch $@

gmid: $(GMID)

# every corner of the spec, one ngspice run per device and length, spread over the cores
$(GMID): build/.installed specs/readout.yaml signoff/readout.limits.toml dinar/gmid.py dinar/templates/gmid/sweep.sp.j2
	$(DINAR) gmid

build/sizes.yaml: build/.installed $(GMID) specs/readout.yaml signoff/readout.limits.toml $(SOURCES)
	$(DINAR) size

build/predictions.csv: build/sizes.yaml
	$(DINAR) predict

build/.rendered: build/sizes.yaml $(SOURCES)
	$(DINAR) render
	@touch $@

build/cells.mk: dinar/cells/__init__.py $(wildcard dinar/cells/*/layout.tcl.j2)
	@mkdir -p build
	$(DINAR) cells --make > $@

-include build/cells.mk

build/gds/%.gds: build/.rendered
	@mkdir -p build/gds
	@# Magic exits 0 after an error in a script, so no GDS from an earlier run may stand in
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/readout.toml

# the gain match over 300 mismatch samples at the typical corner, seeds 1 to 300, and its histogram
mc: all
	signoff sim signoff/readout.toml amp_match --schematic --samples $(MC_SAMPLES) -j $(MC_CORES) --out build/mc/signoff
	$(DINAR) mc --runs build/mc/signoff --out build/mc

compare: build/predictions.csv
	$(DINAR) compare

check: test signoff
	$(MAKE) compare

clean:
	rm -rf build
