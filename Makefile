# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of the 2.4 GHz LNA
# ----------------------------------------------------------------------------

SHELL        := /bin/bash
.SHELLFLAGS  := -eu -o pipefail -c
.DELETE_ON_ERROR:

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
VENVPATH = PATH=$(abspath $(VENV))/bin:$$PATH
LEAVES  := lna_stage lna_steer lna_bias lna_decap lna_tune coil_gate coil_degen xfmr
NETLIST := $(LEAVES:%=$(BUILD)/netlist/%.spice)
CORE    := lna_stage lna_steer lna_bias lna_tune
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PDK_ROOT

.PHONY: all help pdk netlists venv model test signoff typical plots schematics views layout layout-plot pex rc mim margins crossings characteristics iip3 clean
all: netlists ## leaf netlists (the default target)

help: ## list the targets
	@echo "make TARGET, where TARGET is one of:"
	@sed -nE 's/^([a-z][a-z0-9-]*):[^#=]*## (.*)$$/\1\t\2/p' $(MAKEFILE_LIST) \
	  | while IFS=$$'\t' read -r target text; do printf '  %-15s %s\n' "$$target" "$$text"; done
	@echo "Targets that netlist, simulate or draw need PDK_ROOT, the folder that holds sky130A."

# ---- the kit ---------------------------------------------------------------------

# a plain message instead of an xschem, ngspice or magic error deep down
pdk: ## check that PDK_ROOT names the folder that holds sky130A
	@if [ -z "$${PDK_ROOT:-}" ]; then \
	  echo "PDK_ROOT is not set: point it at the folder that holds sky130A" >&2; exit 1; \
	elif [ ! -d "$$PDK_ROOT/sky130A" ]; then \
	  echo "PDK_ROOT is $$PDK_ROOT, which holds no sky130A: point it at the folder that holds sky130A" >&2; exit 1; \
	fi

# ---- leaf netlists from the schematics --------------------------------------

netlists: $(NETLIST) $(BUILD)/netlist/lna_core.spice ## netlist the schematics into build/netlist/ with xschem

# the drawn core's schematic for LVS: its four drawn leaves and itself
$(BUILD)/netlist/lna_core.spice: $(CORE:%=$(BUILD)/netlist/%.spice) spice/lna_core.spice
	cat $^ > $@

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc | pdk
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	@echo "xschem $< -> $@"
	@xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $*.spice $< >$(BUILD)/netlist/$*.log 2>&1 \
	  || { cat $(BUILD)/netlist/$*.log; echo "xschem failed on $< (log in $(BUILD)/netlist/$*.log)" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ 2>/dev/null \
	  || { cat $(BUILD)/netlist/$*.log; echo "no subcircuit $* in $@" >&2; exit 1; }

# ---- Python tools ------------------------------------------------------------

venv: $(VENV)/.done ## Python environment in build/venv (numpy, scikit-rf, pytest, matplotlib)

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

test: pdk venv netlists ## pytest: the transformer tool, the measurements, the Makefile
	$(PYTHON) -m pytest -q tests

# ---- Verilog-A model ------------------------------------------------------------

model: $(BUILD)/model/lna.osdi ## compile the Verilog-A core (model/lna.va) with OpenVAF

$(BUILD)/model/lna.osdi: model/lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---- simulation and sign-off ----------------------------------------------------

# grep exits 1 when it selects no line, which is no failure here; a failing
# signoff sim fails the pipeline through pipefail
typical: pdk netlists venv pex ## whole LNA at the typical corner: gain, step, S11, NF and power
	@for bench in ac noise power; do \
	  $(VENVPATH) signoff sim signoff/lna.toml $$bench --corner tt --samples 0 \
	    | { grep -v '^row ' || [ $$? -eq 1 ]; }; \
	done

signoff: pdk netlists venv pex ## the whole sign-off of both configurations in signoff/
	@status=0; for config in signoff/lna.toml signoff/lna_core.toml; do \
	  $(VENVPATH) signoff run $$config || status=1; \
	done; exit $$status

plots: pdk netlists venv pex ## datasheet plots of the extracted core at tt, committed as doc/*_tt.png
	$(VENV)/bin/pip install -q -e '.[plot]'
	$(VENVPATH) signoff sim -j 3 signoff/lna.toml sweep --corner tt
	$(VENVPATH) signoff sim -j 3 signoff/lna.toml noise_sweep --corner tt
	$(VENVPATH) signoff sim -j 3 signoff/lna.toml mu_sweep --corner tt
	$(VENVPATH) signoff sim -j 3 signoff/lna.toml startup_wave --corner tt --at ramp_us=1,100
	$(VENVPATH) signoff sim -j 3 signoff/lna.toml ac --corner tt --samples 30
	$(PYTHON) doc/plots.py

schematics: ## type out the leaf sheets, the symbols and the top sheets (xschem/gen_*.py)
	python3 xschem/gen_leaves.py
	python3 xschem/gen_views.py

# xschem exits 0 on a missing symbol, so its log and netlist are read too; the
# testbench is a plain deck, so top_is_subckt, which xschemrc sets, is cleared
views: pdk ## netlist the top sheet lna.sch and its testbench lna_tb.sch into build/views/
	@mkdir -p $(BUILD)/views $(HOME)/.xschem
	@for sheet in lna lna_tb; do \
	  echo "xschem xschem/$$sheet.sch -> $(BUILD)/views/$$sheet.spice"; \
	  rm -f $(BUILD)/views/$$sheet.spice; \
	  subckt=$$([ $$sheet = lna ] && echo 1 || echo 0); \
	  xschem -n -s -q -x -r --pipe --rcfile xschem/xschemrc --tcl "set top_is_subckt $$subckt" \
	    -o $(BUILD)/views -N $$sheet.spice xschem/$$sheet.sch </dev/null >$(BUILD)/views/$$sheet.log 2>&1 \
	    && [ -s $(BUILD)/views/$$sheet.spice ] && ! grep -q 'IS MISSING' $(BUILD)/views/$$sheet.spice \
	    && ! grep -qiE 'error|not found' $(BUILD)/views/$$sheet.log \
	    || { cat $(BUILD)/views/$$sheet.log; echo "xschem failed on xschem/$$sheet.sch (log in $(BUILD)/views/$$sheet.log)" >&2; exit 1; }; \
	done

# ---- layout and device margins ------------------------------------------------

layout: pdk ## drawn core in build/layout/ (lna_core.mag, lna_core.gds) by magic
	@[ -f layout/lna_core.tcl ] || { echo "layout/lna_core.tcl is missing: the layout target has no script yet" >&2; exit 1; }
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/lna_core.mag $(BUILD)/layout/lna_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl
	@for file in lna_core.mag lna_core.gds; do \
	  [ -s $(BUILD)/layout/$$file ] || { echo "magic wrote no $(BUILD)/layout/$$file" >&2; exit 1; }; \
	done

# signoff's own extraction of the core, then its parallel fingers merged into
# devices with m, which simulate about twenty times faster with the same nets
# and wiring; signoff/lna.toml names the result as the core's extracted view
pex: netlists layout ## extracted core for the benches in build/pex/ (signoff extract, fingers merged)
	signoff extract signoff/lna_core.toml lna_core
	python3 tools/merge_parallel.py $(BUILD)/extracted/lna_core.spice -o $(BUILD)/pex/lna_core.spice

# Magic's RC extraction of the core from a copy of signoff/lna.toml in
# build/rc, with ac and noise at tt beside the C-only extraction; outside CI
rc: pdk netlists venv pex ## ac and noise at tt on the RC extraction beside the C-only one (doc/rc.rst)
	$(VENVPATH) python3 tools/rc_record.py

mim: pdk netlists venv pex ## lone MIM units against the kit's model, and the core's peak without their excess
	$(VENVPATH) python3 tools/mim_check.py

# KLayout's Python module is not in the project's environment: PYTHON_EXE
# names a Python that has it
layout-plot: layout ## layout PNG of the core from its GDS, committed as doc/layout.png
	@[ -n "$${PYTHON_EXE:-}" ] || { echo "PYTHON_EXE is not set: name a Python with the klayout module" >&2; exit 1; }
	$$PYTHON_EXE tools/layout_png.py $(BUILD)/layout/lna_core.gds doc/layout.png --cell lna_core

margins: pdk netlists venv ## saturation margins of every device at the corners and crossings (doc/margins.rst)
	@[ -f tools/margins.py ] || { echo "tools/margins.py is missing: the margins target has no script yet" >&2; exit 1; }
	$(VENVPATH) python3 tools/margins.py

crossings: pdk netlists venv pex ## shortest benches at the crossing corners (doc/crossings.rst)
	@[ -f tools/crossings.py ] || { echo "tools/crossings.py is missing: the crossings target has no script yet" >&2; exit 1; }
	$(VENVPATH) python3 tools/crossings.py

characteristics: pdk netlists venv pex ## datasheet figures at the five corners and over 30 seeds (doc/characteristics.rst)
	@[ -f tools/characteristics.py ] || { echo "tools/characteristics.py is missing: the characteristics target has no script yet" >&2; exit 1; }
	$(VENVPATH) python3 tools/characteristics.py

iip3: pdk netlists venv pex ## IIP3 and P1dB of both ranges at tt on the extracted core (doc/iip3.rst)
	@[ -f tools/iip3.py ] || { echo "tools/iip3.py is missing: the iip3 target has no script yet" >&2; exit 1; }
	$(VENVPATH) python3 tools/iip3.py

clean: ## remove build/
	rm -rf $(BUILD)
