# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off of the 2.4 GHz LNA
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
LEAVES  := lna_stage lna_steer lna_bias lna_decap lna_tune coil_gate coil_degen xfmr
NETLIST := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists venv test signoff typical plots schematics clean
all: netlists

# ---- leaf netlists from the schematics --------------------------------------

netlists: $(NETLIST)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $*.spice $< >$(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(BUILD)/netlist/$*.log; echo "no subcircuit $* in $@"; exit 1; }

# ---- Python tools ------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

test: venv netlists
	$(PYTHON) -m pytest -q tests

# ---- simulation and sign-off ----------------------------------------------------

# whole LNA at the typical corner: gain, S11, step, NF and power
typical: netlists venv
	@for bench in ac noise power; do \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml $$bench --corner tt --samples 0 \
	    | grep -v '^row ' || exit 1; \
	done

signoff: netlists venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/lna.toml

# datasheet plot, committed as doc/gain_tt.png
plots: netlists venv
	$(VENV)/bin/pip install -q -e '.[plot]'
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/lna.toml sweep --corner tt
	$(PYTHON) doc/plots.py

# stage, coil and decoupling sheets are typed out by a script
schematics:
	python3 xschem/gen_leaves.py

clean:
	rm -rf $(BUILD)
