# ------------------------------------------------------------------
# Makefile    Sugra layouts, netlists, tests and sign-off
# ------------------------------------------------------------------

# kit and flow where the machine image puts them, as .ci/run does
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

PYTHON   ?= python3
VENV     := .venv
# the tree's own sugra comes first, also in a copy made for a fault
PY       := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
XSCHEMRC := xschem/xschemrc
XHOME    := $(abspath build/home)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SOURCES  := $(wildcard sugra/*.py sugra/*/*.py sugra/magic/*.tcl)
PRIMITIVES := pair_interdigitated pair_common_centroid mirror \
              guard_ring_ptap guard_ring_ntap strongarm cap_array res_array
CELLS    := sflash_unit sflash_bank sfcomp $(PRIMITIVES)
SCHEMAS  := $(CELLS)

GDS      := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMAS:%=build/netlist/%.spice)

# cells held to the rings that designs/rings.toml gives them
RINGED   := pair_interdigitated pair_common_centroid mirror \
            guard_ring_ptap guard_ring_ntap sflash_bank cap_array res_array

.PHONY: all test pytest check-layout signoff release sizes wiring clean logic hit-load \
        stage-pytest stage-check-layout $(CONFIGS:signoff/%.toml=stage-signoff-%)

# netlists that the timing bench and the hit load read
EXTRACTED := build/extracted/sflash_bank.spice build/extracted/sfcomp.spice

all: $(GDS) $(NETLISTS) logic $(EXTRACTED)

# ------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

build/gds/sflash_unit.gds: $(VENV)/ready $(SOURCES) designs/sflash/sizes.toml
	$(PY) -m sugra.sflash.unit $@

build/gds/sflash_bank.gds: $(VENV)/ready $(SOURCES) designs/sflash/sizes.toml
	$(PY) -m sugra.sflash.bank $@

build/gds/sfcomp.gds: $(VENV)/ready $(SOURCES) build/gds/sflash_bank.gds build/sflash_logic/final.gds
	$(PY) -m sugra.sflash.sfcomp $@

$(PRIMITIVES:%=build/gds/%.gds): build/gds/%.gds: $(VENV)/ready $(SOURCES) \
	    designs/primitives/instances.toml designs/sflash/sizes.toml
	$(PY) -m sugra.primitives.instances $*

# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------

LOGIC        := build/sflash_logic
LOGIC_RESULT := $(LOGIC)/orfs/results/sky130hd/sflash_logic/base
LOGIC_FILES  := $(LOGIC)/synth.v $(LOGIC)/final.odb $(LOGIC)/final.gds $(LOGIC)/final.v
ORFS         := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
                DESIGN_CONFIG=flow/sflash_logic/config.mk WORK_HOME=$(LOGIC)/orfs NUM_CORES=3

logic: $(LOGIC_FILES)

# ORFS keeps its own stamps, so every change of a source runs it afresh
$(LOGIC_FILES) &: $(wildcard rtl/*.v flow/sflash_logic/*)
	rm -rf $(LOGIC)
	mkdir -p $(LOGIC)
	$(ORFS) finish
	cp $(LOGIC_RESULT)/6_final.odb $(LOGIC)/final.odb
	cp $(LOGIC_RESULT)/6_final.gds $(LOGIC)/final.gds
	cp $(LOGIC_RESULT)/6_final.v $(LOGIC)/final.v
	yosys -q -p 'read_liberty -lib $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib' \
	    -p 'read_verilog $(LOGIC_RESULT)/1_2_yosys.v; hierarchy -top sflash_logic; flatten' \
	    -p 'write_verilog -noattr $(LOGIC)/synth.v'

# the logic's subcircuit for the joined block's LVS, with its supply pins
$(LOGIC)/final_pwr.v: $(LOGIC)/final.odb flow/sfcomp/logic_verilog.tcl
	LOGIC_ODB=$< LOGIC_VERILOG=$@ openroad -no_init -no_splash -exit flow/sfcomp/logic_verilog.tcl
	test -s $@

build/netlist/sflash_logic.spice: $(LOGIC)/final_pwr.v sugra/sflash/logic_netlist.py $(VENV)/ready
	$(PY) -m sugra.sflash.logic_netlist --pdk-root $(PDK_ROOT) $< $@

$(EXTRACTED) &: build/gds/sflash_bank.gds build/gds/sfcomp.gds \
	    build/netlist/sflash_bank.spice build/netlist/sfcomp.spice
	signoff extract signoff/sflash.toml sflash_bank sfcomp

# the largest hit load of the joined block, for signoff/hit_load.spice
hit-load: $(EXTRACTED)
	$(PY) -m sugra.analysis.hitload build/extracted/sfcomp.spice \
	    build/extracted/sflash_bank.spice $(LOGIC)/final.v \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

# not part of all: a 200-sample Monte Carlo, rerun after a change of target or kit
sizes: $(VENV)/ready build/netlist/sflash_unit.spice
	$(PY) -m sugra.sizing

# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

# xschem gives no netlist unless HOME holds a .xschem folder
# a block's netlist holds its subcircuits, so every schematic is a source
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEMRC)
	mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' $<
	test -s $@

# the joined block's netlist carries the routed logic's subcircuit
build/netlist/sfcomp.spice: xschem/sfcomp.sch $(wildcard xschem/*.sch xschem/*.sym) $(XSCHEMRC) \
	    build/netlist/sflash_logic.spice
	mkdir -p $(@D)/sfcomp $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D)/sfcomp \
	    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' $<
	cat $(@D)/sfcomp/sfcomp.spice build/netlist/sflash_logic.spice > $@

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------

# The stages run side by side, sflash's sign-off first, because it
# alone fills every core for most of the run. Each stage's output is
# printed whole when it ends.
STAGES := stage-signoff-sflash stage-pytest stage-check-layout \
          $(filter-out stage-signoff-sflash,$(CONFIGS:signoff/%.toml=stage-signoff-%))

test: all
	@$(MAKE) --no-print-directory -j$(words $(STAGES)) --output-sync=target $(STAGES)
	@echo "open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending

stage-pytest stage-check-layout: stage-%: all
	@start=$$(date +%s); $(MAKE) --no-print-directory $*; status=$$?; \
	    echo "stage $*: $$(( $$(date +%s) - start )) s"; exit $$status

# each run fails on FAIL (exit 1) or ERROR (exit 2); OPEN exits 0
$(CONFIGS:signoff/%.toml=stage-signoff-%): stage-signoff-%: all
	@start=$$(date +%s); signoff run signoff/$*.toml; status=$$?; \
	    echo "stage signoff signoff/$*.toml: $$(( $$(date +%s) - start )) s"; exit $$status

pytest: $(VENV)/ready
	$(VENV)/bin/pytest -q

# sfcomp's logic cells hold series stacks that read as rows without
# dummies, so its bank is checked in its own cell alone
check-layout: $(GDS)
	$(PY) -m sugra.checks.rings --table designs/rings.toml $(RINGED:%=build/gds/%.gds)
	$(PY) -m sugra.checks.dummies $(filter-out build/gds/sfcomp.gds,$(GDS))

signoff: all
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "stage signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done

# outside CI: the release bars and the faults marked release = true,
# of which the two ramp catches take about 180 bank runs and the
# half_tail_bank catch three timing runs
release: all
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config --release || exit 1; \
	    echo "stage release $$config: $$(( $$(date +%s) - start )) s"; \
	done

# wiring capacitance of the latch and clock nets of the extracted unit
wiring: build/gds/sflash_unit.gds build/netlist/sflash_unit.spice
	signoff extract signoff/sflash.toml sflash_unit
	$(PY) -m sugra.analysis.wiring build/extracted/sflash_unit.spice

clean:
	rm -rf build
