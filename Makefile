# betweenkitsgmc: `make` builds every netlist and layout of every kit and signs each configuration
# off; `make test` runs the tests. Both set up the Python environment in build/venv first.
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
KITS    := sky130
CELLS_sky130 := opamp gm_cell gm_core1 gm_core2 cap_c1 cap_c2 res_r1 res_r2 resonator_h1
# the layout primitives, each at its reference size
PRIMITIVES := ccpair mirror caparray resarray guardring
CELLS_sky130 += $(PRIMITIVES)
# cells whose rings and dummies netlists/CELL.rings declares
RINGS := $(basename $(notdir $(wildcard netlists/*.rings)))
# cells with a schematic and no layout yet
SCHEMATICS_sky130 := booster
CONFIGS := $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml))))
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv sizing netlists layouts templates pictures rings implants signoff datasheets test clean
all: sizing netlists layouts templates pictures rings implants signoff

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

sizing: venv
	$(foreach k,$(KITS),$(PY) -m betweenkitsgmc.sizing --kit $(k) &&) true

# Bound netlists of the cells that have no layout yet (they take the sizing's parameters).
netlists: sizing
	$(foreach k,$(KITS),$(foreach c,$(SCHEMATICS_$(k)),$(PY) -m betweenkitsgmc.netlist --kit $(k) --cell $(c) &&)) true

# Netlist, layout and build report of every cell of every kit.
layouts: venv
	$(foreach k,$(KITS),$(foreach c,$(CELLS_$(k)),$(PY) -m betweenkitsgmc.build --kit $(k) --cell $(c) &&)) true

# Each template exported alone, with its exporter line.
templates: venv
	$(foreach k,$(KITS),$(PY) -m betweenkitsgmc.build --kit $(k) --templates &&) true

# A PNG of each primitive, drawn by KLayout, for the README.
pictures: layouts
	$(foreach k,$(KITS),$(foreach c,$(PRIMITIVES),$(PY) -m betweenkitsgmc.views.picture --kit $(k) --cell $(c) &&)) true

# The ring check: every declared ring closed, tied and innermost, every declared dummy there.
rings: layouts
	$(foreach k,$(KITS),$(foreach c,$(RINGS),$(PY) -m betweenkitsgmc.checks.rings --kit $(k) --cell $(c) &&)) true

# The implant check: nsdm and psdm enclose every diffusion and tap by nsd.5a and psd.5a, two
# rules that signoff's drc does not report.
implants: layouts
	$(foreach k,$(KITS),$(foreach c,$(CELLS_$(k)),$(PY) -m betweenkitsgmc.checks.implants --kit $(k) --cell $(c) &&)) true

# The project's sign-off: every configuration, whole. Only a last line of SIGNOFF PASS is signed off.
signoff: netlists layouts
	@rc=0; for c in $(CONFIGS); do signoff run signoff/$$c.toml || rc=1; done; exit $$rc

# H1's datasheet: its schematic column from two sims, the rest from the last sign-off run.
# Run it after `make signoff`, which it does not repeat. A sim exits 1 where a row misses on
# the schematic, which the datasheet reports; any other failure stops here.
datasheets: venv
	signoff sim signoff/modulator-sky130.toml tune --schematic || test $$? -eq 1
	signoff sim signoff/modulator-sky130.toml hd3 --schematic || test $$? -eq 1
	$(PY) -m betweenkitsgmc.views.datasheet --kit sky130 --cell resonator_h1

test: sizing
	$(PY) -m pytest -q -p no:cacheprovider

clean:
	rm -rf build
