BASE_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias pfd cp lpf vco div2 div23 retime cml2cmos qdet
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
LOCK_RUN := build/signoff/farq.sim.loop/spec/loop/tt_27c_1v80
MODEL_RUN := build/signoff/farq.sim.model/spec/model/tt_27c_1v80

.PHONY: all setup netlists test check lock logic phase-noise clean

all: setup netlists

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	rm -f $@
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $* ' $@ || \
	  { echo "xschem wrote no subcircuit $* from $<"; rm -f $@; exit 1; }

test: setup
	$(PYTHON) -m pytest -q tests

check: setup netlists test
	signoff run signoff/farq.toml

lock: setup netlists
	signoff sim signoff/farq.toml loop --corner tt_27c_1v80
	$(PYTHON) -m farq.plots $(LOCK_RUN) --run settle --output doc/img/lock_settle_tt.png
	$(PYTHON) -m farq.plots $(LOCK_RUN) --run whole --output doc/img/lock_tt.png

logic: setup
	signoff sim signoff/farq.toml logic --corner tt_27c_1v80
	verilator --lint-only -Wall --top-module farq_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top farq_logic; synth -top farq_logic"

phase-noise: setup netlists
	signoff sim signoff/farq.toml model --corner tt_27c_1v80
	$(PYTHON) -m farq.model.plot $(MODEL_RUN) --output doc/img/phase_noise_tt.png

clean:
	rm -rf build
