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
CROSSINGS := ss_m40c_1v71 ff_125c_1v71 ss_125c_1v71_rclow ff_m40c_1v89_rchigh
CROSSING_BENCHES := vco divider pump
VCTRLS := 0.5,0.9,1.3

.PHONY: all setup netlists layout layout-plot test check check-run lock lock-plots logic flow flow-plot phase-noise \
	tuning-plot crossings crossings-check quad-mismatch quad-duty-bits quad-duty-sweep \
	quad-transient lock-long pump-mismatch qdet-direct clean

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

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/div2.gds

build/layout/div2.gds: layout/div2.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/div2.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	! grep -q '^Error' build/layout/magic.log || { grep '^Error' build/layout/magic.log; rm -f $@; exit 1; }
	test -s $@

# KLayout's Python, which the venv does not hold
PYTHON_EXE ?= python3

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/div2.gds --output doc/img/div2_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

# one signoff job a core; the benches run at most two simulations each, so no core runs more than
# about two at once. signoff gives each of the three faults a third of its jobs
SIGNOFF_JOBS ?= $(shell nproc)

# make check times itself: GNU time's CPU is that of every process below it
check:
	@mkdir -p build
	@/usr/bin/time -f "%e %U %S" -o build/check_time.txt $(MAKE) --no-print-directory check-run; \
	status=$$?; \
	tail -n 1 build/check_time.txt | awk -v cores=$$(nproc) 'NF == 3 { found = 1; printf \
	  "make check: %.0f s of wall time, %.0f s of CPU (user %.0f s, system %.0f s) on %d cores\n", \
	  $$1, $$2 + $$3, $$2, $$3, cores } END { exit !found }' || \
	  { echo "make check: no time was recorded"; status=1; }; \
	echo "signoff run signoff/farq.toml, last line again"; tail -n 1 build/check_farq.log; \
	exit $$status

# pytest and the divide-by-2's configuration run beside the main one
check-run: setup netlists layout
	$(PYTHON) -m pytest -q tests > build/check_pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/div2.toml > build/check_div2.log 2>&1 & div2=$$!; \
	{ signoff run -j $(SIGNOFF_JOBS) signoff/farq.toml; echo $$? > build/check_farq.status; } 2>&1 \
	  | tee build/check_farq.log; farq=$$(cat build/check_farq.status); \
	wait $$tests; tests=$$?; wait $$div2; div2=$$?; \
	echo "pytest"; cat build/check_pytest.log; \
	echo "signoff run signoff/div2.toml"; cat build/check_div2.log; \
	[ $$tests -eq 0 ] && [ $$div2 -eq 0 ] && [ $$farq -eq 0 ]

# one corner at a time, since each loop bench runs its whole-IP run beside the settling run
lock: setup netlists layout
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

logic: setup
	signoff sim signoff/farq.toml logic --corner tt_27c_1v80
	verilator --lint-only -Wall --top-module farq_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top farq_logic; synth -top farq_logic"

# the stock OpenROAD flow of the logic, then its slow and fast corners timed alone
flow: setup
	signoff sim signoff/farq.toml flow --corner tt_27c_1v80

FLOW_GDS := build/flow/results/sky130hd/farq_logic/base/6_final.gds
ROUTING_LAYERS := 68/20,69/20,70/20,71/20,72/20

$(FLOW_GDS): flow/config.mk flow/constraint.sdc flow/post_cts.tcl $(wildcard rtl/*.sv)
	flow/run.sh

flow-plot: $(FLOW_GDS)
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) --layers $(ROUTING_LAYERS) --width 800 \
	  --output doc/img/logic_routed.png

phase-noise: setup netlists
	signoff sim signoff/farq.toml model --corner tt_27c_1v80
	$(PYTHON) -m farq.model.plot $(MODEL_RUN) --output doc/img/phase_noise_tt.png

# the vco bench gives the corner files, then every band is swept in 0.1 V steps
tuning-plot: setup netlists
	signoff sim signoff/farq.toml vco --corner tt_27c_1v80 --out build/tuning
	$(PYTHON) -m farq.tuningcurves build/tuning/spec/vco/tt_27c_1v80 --output doc/img/tuning_tt.png

# the crossings' own rows, which CI no longer runs
crossings-check: setup netlists layout
	signoff run long/crossings.toml --out build/signoff/crossings

# every bench at every crossing, one at a time; the pump bench also at each vctrl
crossings: netlists
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    out=build/crossings/$$bench/$$corner; mkdir -p build/crossings/$$bench; \
	    signoff sim long/crossings.toml $$bench --corner $$corner -j 1 --out $$out \
	      > $$out.log 2>&1 || { echo "$$bench at $$corner failed"; status=1; }; \
	    if [ $$bench = pump ]; then \
	      signoff sim long/crossings.toml pump --corner $$corner --at vctrl=$(VCTRLS) -j 1 \
	        --out $$out.vctrl > $$out.vctrl.log 2>&1 || { echo "pump at $$corner, vctrl failed"; status=1; }; \
	    fi; \
	  done; \
	done; \
	exit $$status

# the whole IP on transistors from a 200 ps phase error for 0.6 us at tt; about 80 CPU minutes
lock-long: setup netlists layout
	signoff sim long/long.toml loop_long --corner tt_27c_1v80 -j 1 --out build/lock_long
	$(PYTHON) -m farq.plots build/lock_long/spec/loop_long/tt_27c_1v80 --run long \
	  --output doc/img/lock_long_tt.png

# settled strobes of the whole detector against the qdet bench's decisions at tt; about 50 CPU minutes
qdet-direct: setup netlists
	signoff sim long/long.toml qdet_direct --corner tt_27c_1v80 -j 1 --out build/qdet_direct

# the pump's static phase error in 100 mismatch samples at each vctrl; about 40 to 80 s of CPU a run,
# 3.7 CPU hours in all
PUMP_SAMPLES ?= 100
pump-mismatch: setup netlists layout
	signoff sim signoff/farq.toml pump --corner tt_27c_1v80 --samples $(PUMP_SAMPLES) \
	  --out build/pump_mismatch

# the quad bench in 100 mismatch samples at tt; about 10 CPU minutes a sample, outside CI
QUAD_SAMPLES ?= 100
quad-mismatch: setup netlists
	signoff sim signoff/farq.toml quad --corner tt_27c_1v80 --samples $(QUAD_SAMPLES) -j 1 \
	  --out build/quad_mismatch

# each duty bit's own weight and the step below mid code, seven settled runs a sample at tt; about
# 8 CPU minutes a sample, outside CI
SAMPLES ?= 8
quad-duty-bits: setup netlists layout
	signoff sim long/long.toml quad_duty_bits --corner tt_27c_1v80 --samples $(SAMPLES) -j 1 \
	  --out build/quad_duty_bits

# the same with every duty code read directly, 32 settled runs a sample; about 35 CPU minutes a sample
SWEEP_SAMPLES ?= 1
quad-duty-sweep: setup netlists layout
	signoff sim long/long.toml quad_duty_sweep --corner tt_27c_1v80 --samples $(SWEEP_SAMPLES) -j 1 \
	  --out build/quad_duty_sweep

# the whole trim on transistors with the trim logic in Icarus, one 18 us transient of the first
# sample of a two-sample quad bench run; about 30 CPU hours, outside CI
QUAD_TRANSIENT_STOP ?= 18e-6
quad-transient: setup netlists
	signoff sim signoff/farq.toml quad --corner tt_27c_1v80 --samples 2 -j 1 --out build/quad_transient
	$(PYTHON) -m farq.quadtransient build/quad_transient/spec/quad/tt_27c_1v80_sample_1 \
	  --stop $(QUAD_TRANSIENT_STOP)

clean:
	rm -rf build
