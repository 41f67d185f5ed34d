PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python

KITS := sky130
CELLS_sky130 := diff_pair current_mirror_n current_mirror_p guard_ring

NETLISTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/netlist/$(kit)/$(cell).spice))

.PHONY: all netlists layouts signoff test clean

all: layouts

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/netlist
	xschem/netlist $(patsubst %/,%,$(dir $*)) $(notdir $*) $@

# the layout generator is fast, so layouts are always drawn again
layouts: $(VENV)/ready netlists
	$(foreach kit,$(KITS),$(PYTHON) -m dacprims.build --kit $(kit) --out build/gds/$(kit) --netlists build/netlist/$(kit) &&) true

signoff: all
	$(foreach kit,$(KITS),signoff run signoff/$(kit).toml &&) true

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
