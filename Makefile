# mosstrobeclock: make targets. `make loop` is the main job, `make test` runs
# the project's own tests; `make signoff` runs the sign-off (as CI does).
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps loop loop-full loop-behav table test test-py test-rtl signoff rtl-check sta loop-linear noise spur dco-sweep plots clean

# The Python packages that the benches and tests import, installed when missing
# (a fresh machine has Python 3 and pip but not these).
PY_DEPS := numpy pytest matplotlib
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PY_DEPS)

all: rtl-check

# The closed loop at one corner (default tt) on the specification's two-run route
# (settling run A with the DCO and counter fitted at the corner, TDC and retime on
# transistors; run B, ten REF cycles with every block on transistors, started in
# lock), then the result table. It prints a line a REF cycle as it runs.
# The bench's own log (a line a REF cycle: cycle, e, lock, fine, band, edges) is
# followed on the terminal while signoff runs it.
LOOP_LOG = build/signoff/pll/spec/loop/$(CORNER)/command.log
loop: deps
	@rm -f $(LOOP_LOG)
	@signoff sim signoff/pll.toml loop --corner $(CORNER) & pid=$$!; \
	  tail --pid=$$pid -n +1 -F $(LOOP_LOG) 2>/dev/null; wait $$pid
	@$(MAKE) --no-print-directory table

# The whole transistor loop (every block on transistors, 1 us, the loop bench's
# checks, started as run B is; 1.8 hours of one core at tt; outside CI: benches/loopfull/full.toml).
FULL_CYCLES ?= 50
loop-full: deps
	signoff sim benches/loopfull/full.toml loop -D loop_full_cycles=$(FULL_CYCLES) --corner $(CORNER) \
	  --out build/loop-full/$(CORNER)

# The same loop on behavioural DCO, TDC, retime and counter (fast; no signoff).
loop-behav: deps
	SIGNOFF_DIR=build/loop-behav $(PYTHON) benches/loop/loop.py --behavioural

# The result table of the last sign-off run, with the pending list.
table:
	@$(PYTHON) tools/table.py

# The RTL through Icarus, Verilator's lint and Yosys (read_slang, synth, no latch).
rtl-check:
	bash tests/rtl/check.sh

# Setup and hold slack of the mapped logic at ss_100C_1v60 and ff_n40C_1v95 (OpenSTA, 5 % derate).
sta:
	bash flow/logic_sta.sh

# The linear loop's table (bandwidth, phase margin, pole radius) and the noise budget
# (TAU_PS and LSB_KHZ from the tdc and dco benches).
TAU_PS ?= 40.6
LSB_KHZ ?= 172
loop-linear: deps
	$(PYTHON) model/loop_linear.py
noise: deps
	$(PYTHON) model/noise_budget.py --tau-ps $(TAU_PS) --lsb-khz $(LSB_KHZ)

# The reference spur at one corner (every analog block on transistors, the fine code
# toggling at REF's falling edges; about 7 minutes of one core; outside CI).
spur: deps
	signoff sim benches/spur/spur.toml spur --corner $(CORNER) --out build/spur/$(CORNER)

# The rebuilt DCO's settled sweep: every band at fine 0 and 1023 (outside CI).
dco-sweep: deps
	signoff sim benches/dcosweep/sweep.toml sweep --corner $(CORNER) --out build/dco-sweep/$(CORNER)

test: deps test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

signoff: deps
	signoff run -j 128 signoff/pll.toml

# The committed plots, from the last `make signoff` run (tt folders of the dco and loop benches).
RUN ?= build/signoff/pll/spec
plots: deps
	$(PYTHON) benches/plot_tuning.py $(RUN)/dco/tt docs/dco_tuning_tt.png
	$(PYTHON) benches/loop/plot_lock.py build/loop-full/ss_hot/spec/loop/ss_hot docs/lock_transient_ss_hot.png \
	  "lock transient of the whole transistor loop (make loop-full), ss_hot, schematic"

clean:
	rm -rf build
