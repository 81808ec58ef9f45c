BASE_PYTHON ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias pfd cp lpf vco div2 div23 retime cml2cmos qdet
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
LOCK_OUT ?= build/lock
LOCK_CORNERS := tt_27c_1v80 ss_125c_1v71 ff_m40c_1v89
MODEL_RUN := build/signoff/farq.sim.model/spec/model/tt_27c_1v80

.PHONY: all setup netlists test check lock lock-plots phase-noise clean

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

# one corner at a time, since each loop bench runs two whole-IP simulations side by side
lock: setup netlists
	for corner in $(LOCK_CORNERS); do \
	  signoff sim signoff/farq.toml loop --corner $$corner --out $(LOCK_OUT)/$$corner || exit 1; \
	done
	$(MAKE) lock-plots

lock-plots: setup
	for corner in $(LOCK_CORNERS); do \
	  $(PYTHON) -m farq.plots $(LOCK_OUT)/$$corner/spec/loop/$$corner \
	    --output doc/img/lock_$${corner%%_*}.png || exit 1; \
	done
	$(PYTHON) -m farq.plots $(LOCK_OUT)/tt_27c_1v80/spec/loop/tt_27c_1v80 --run settle \
	  --output doc/img/lock_settle_tt.png

phase-noise: setup netlists
	signoff sim signoff/farq.toml model --corner tt_27c_1v80
	$(PYTHON) -m farq.model.plot $(MODEL_RUN) --output doc/img/phase_noise_tt.png

clean:
	rm -rf build
