PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DINAR = $(PYTHON) -m dinar

CELLS = input_pair
SOURCES = $(wildcard dinar/*.py dinar/*/*.py) $(wildcard dinar/templates/*/*.j2)

.PHONY: all check test signoff clean
.DELETE_ON_ERROR:

all: build/.installed build/.rendered $(CELLS:%=build/gds/%.gds)

build/.installed: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install -q -e '.[test]'
	@touch $@

build/sizes.yaml: build/.installed specs/readout.yaml signoff/readout.limits.toml $(SOURCES)
	$(DINAR) size

build/.rendered: build/sizes.yaml $(SOURCES)
	$(DINAR) render
	@touch $@

build/gds/%.gds: build/.rendered
	@mkdir -p build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 \
	    || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

test: all
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/readout.toml

check: test signoff

clean:
	rm -rf build
