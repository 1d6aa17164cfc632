# ----------------------------------------------------------------------------
# Makefile : build every cell, netlist and bench of gamutcells
# ----------------------------------------------------------------------------
PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CASES   := tests/cases/primitives.toml
BUILD   := build
DESIGNS := primitives integrator tempsense

.PHONY: all cells netlists benches integrator c3 views test rings characterise devices sizing signoff clean

# ---------------------------------------------------------------- build
all: cells netlists benches integrator

cells:
	$(PYTHON) -m gamutcells.build $(CASES) --out $(BUILD)

netlists:
	$(PYTHON) -m gamutcells.schematic $(CASES) $(BUILD)/netlist

benches:
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_mirror.sch $(BUILD)/benches/mirror.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_pair.sch $(BUILD)/benches/pair.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_switch.sch $(BUILD)/benches/switch.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_mim.sch $(BUILD)/benches/mim.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_openloop.sch $(BUILD)/benches/openloop.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_psrr.sch $(BUILD)/benches/psrr.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_powerup.sch $(BUILD)/benches/powerup.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_filter_rest.sch $(BUILD)/benches/filter_rest.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_scaling.sch $(BUILD)/benches/scaling.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_noise.sch $(BUILD)/benches/noise.sp --cases $(CASES)
	$(PYTHON) -m gamutcells.schematic --bench xschem/tb_loop.sch $(BUILD)/benches/loop.sp --cases $(CASES)

# The integrator's parts, amplifier and DAC, and the block's netlist, from the sizing code without its runs.
integrator:
	$(PYTHON) -m gamutcells.blocks.integrator.build --out $(BUILD)

# Outside CI: C3's unit count against the Cp extracted from gc_integrator_dac, until it settles.
c3:
	$(PYTHON) -m gamutcells.blocks.integrator.build --out $(BUILD) --c3 gamutcells/blocks/integrator/c3_units.toml

# Committed views are the built ones; signoff's rebuilt check holds them equal.
views: netlists benches integrator
	mkdir -p netlist
	cp $(BUILD)/netlist/*.spice netlist/
	cp $(BUILD)/benches/*.sp benches/

# ---------------------------------------------------------------- check
test:
	$(PYTHON) -m pytest -q tests

rings: cells integrator
	$(PYTHON) -m gamutcells.checks.ring --cases $(CASES) --gds-dir $(BUILD)/gds
	$(PYTHON) -m gamutcells.checks.ring $(BUILD)/gds/gc_integrator_amp.gds G --cell gc_integrator_amp

# Outside CI: the systematic ratio of every mirror and MiM case at tt, extracted.
characterise: cells netlists
	$(PYTHON) -m gamutcells.characterise $(CASES)

# Outside CI: the gm/ID table of the thick-oxide devices, committed beside the integrator.
devices:
	$(PYTHON) -m gamutcells.blocks.integrator.devices --out gamutcells/blocks/integrator/device_table.csv

# The integrator's sizing report, with its schematic runs.
sizing:
	$(PYTHON) -m gamutcells.blocks.integrator.report --out doc/gc_integrator_sizing.rst

signoff:
	for design in $(DESIGNS); do signoff run signoff/$$design.toml || exit 1; done

clean:
	rm -rf $(BUILD)
