PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python

KITS := sky130 sg13g2
TEST_CELLS := diff_pair current_mirror_n current_mirror_p guard_ring resistor_string resistor_array mim_pair mim_pair_series
BLOCKS := feedforward_ota plain_pair
CELLS_sky130 := $(TEST_CELLS) $(BLOCKS)
CELLS_sg13g2 := $(TEST_CELLS) $(BLOCKS)

NETLISTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/netlist/$(kit)/$(cell).spice))
# feedforward_ota under a second name, which signoff extracts with wire resistance, and its bench
# (only for kits whose cells include feedforward_ota)
HAS_OTA = $(filter feedforward_ota,$(CELLS_$(1)))
RC_VIEWS := $(sort $(foreach kit,$(KITS),$(if $(call HAS_OTA,$(kit)),\
	build/netlist/$(kit)/feedforward_ota_rc.spice build/benches/integrator_rc.sp)))

.PHONY: all netlists layouts rules gm-generic gm-generic-extracted doc-tables signoff $(addprefix signoff-,$(KITS)) test doc clean

all: layouts

$(VENV)/ready: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(VENV)/doc-ready: $(VENV)/ready
	$(VENV)/bin/pip install --quiet -e '.[test,doc]'
	touch $@

netlists: $(NETLISTS) $(RC_VIEWS)

build/netlist/%.spice: xschem/%.sch xschem/netlist
	xschem/netlist $(patsubst %/,%,$(dir $*)) $(notdir $*) $@

build/netlist/%/feedforward_ota_rc.spice: build/netlist/%/feedforward_ota.spice $(VENV)/ready dacprims/rename.py
	$(PYTHON) -m dacprims.rename netlist $< feedforward_ota feedforward_ota_rc $@

build/benches/integrator_rc.sp: benches/integrator.sp
	mkdir -p $(dir $@)
	sed -e '1s/^/generated from benches\/integrator.sp by the Makefile: /' \
	    -e 's/^\(xdut .*\) feedforward_ota$$/\1 feedforward_ota_rc/' $< > $@.part
	grep -q '^xdut .* feedforward_ota_rc$$' $@.part
	mv $@.part $@

SOURCES := $(shell find dacprims -name '*.py')

layouts: $(foreach kit,$(KITS),build/gds/$(kit)/drawn) $(RC_VIEWS)

# one stamp a kit, so that a build of one kit leaves the other's layouts stale
.SECONDEXPANSION:
build/gds/%/drawn: $(VENV)/ready $$(foreach cell,$$(CELLS_$$*),build/netlist/$$*/$$(cell).spice) $(SOURCES)
	$(PYTHON) -m dacprims.build --kit $* --out build/gds/$* --netlists build/netlist/$*
	$(if $(call HAS_OTA,$*),$(PYTHON) -m dacprims.rename layout build/gds/$*/feedforward_ota.gds \
		feedforward_ota feedforward_ota_rc build/gds/$*/feedforward_ota_rc.gds)
	touch $@

# own measurement of four kit rules on every sg13g2 layout, beside the kit's deck in signoff
rules: layouts
	$(PYTHON) -m dacprims.checks.sg13g2_rules $(foreach cell,$(CELLS_sg13g2),build/gds/sg13g2/$(cell).gds)

# own gm and supply run of feedforward_ota at the corners and crossings on the kit's
# libs.tech/ngspice models, with every res_xhigh_po as the generic model, beside signoff's rows on sky130
gm-generic: $(VENV)/ready build/netlist/sky130/feedforward_ota.spice
	$(PYTHON) -m dacprims.checks.gm_generic build/netlist/sky130/feedforward_ota.spice --cell feedforward_ota

# the same run on the netlist extracted from the layout
gm-generic-extracted: $(VENV)/ready layouts
	signoff extract signoff/sky130.toml feedforward_ota
	$(PYTHON) -m dacprims.checks.gm_generic build/extracted/feedforward_ota.spice --cell feedforward_ota \
		--out build/gm_generic/extracted

# the run's date and commit go beside its report, for the datasheet tables; signoff empties
# its folder when it starts, so they are written after it
$(addprefix signoff-,$(KITS)): signoff-%: build/gds/%/drawn $(RC_VIEWS)
	@date=$$(date -u +%Y-%m-%dT%H:%M:%S+00:00); commit=$$(git rev-parse HEAD)$$(git diff --quiet HEAD || echo -dirty); \
	signoff run signoff/$*.toml && \
	printf '{"date": "%s", "commit": "%s"}\n' "$$date" "$$commit" > build/signoff/$*/run.json

# make -j2 -O signoff runs the kits side by side
signoff: rules $(addprefix signoff-,$(KITS))

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# the datasheet tables of doc/feedforward_ota.rst, from the last signoff run of each kit
doc-tables: $(VENV)/ready
	$(foreach kit,$(KITS),$(foreach cell,$(if $(call HAS_OTA,$(kit)),feedforward_ota feedforward_ota_rc),\
	  $(PYTHON) -m dacprims.analysis.spec_table build/signoff/$(kit)/spec/values.csv \
	  --config signoff/$(kit).limits.toml signoff/$(kit).toml --cell $(cell) \
	  --run build/signoff/$(kit)/run.json --out doc/tables/$(cell)_$(kit)_extracted.rst &&)) true

# the plots of doc/theory.rst, which need the doc extra (matplotlib)
doc: $(VENV)/doc-ready
	$(PYTHON) doc/theory_plots.py

clean:
	rm -rf build
