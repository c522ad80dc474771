# mosstrobeclock: make targets. `make loop` is the main job, `make test` runs
# the project's own tests; `make signoff` runs the sign-off (as CI does).
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt

.PHONY: all loop loop-behav table test test-py test-rtl signoff rtl-check plots clean

all: rtl-check

# The typical-corner closed loop on transistors, then the result table.
loop:
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	@$(MAKE) --no-print-directory table

# The same loop on behavioural DCO, TDC, retime and counter (fast; no signoff).
loop-behav:
	SIGNOFF_DIR=build/loop-behav $(PYTHON) benches/loop/loop.py --behavioural

# The result table of the last sign-off run, with the pending list.
table:
	@$(PYTHON) tools/table.py

# The RTL through Icarus, Verilator's lint and Yosys (read_slang, synth, no latch).
rtl-check:
	bash tests/rtl/check.sh

test: test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

signoff:
	signoff run signoff/pll.toml

# The committed plots, from the last `make signoff` run (tt folders of the dco and loop benches).
RUN ?= build/signoff/pll/spec
plots:
	$(PYTHON) benches/plot_tuning.py $(RUN)/dco/tt docs/dco_tuning_tt.png
	$(PYTHON) benches/loop/plot_lock.py $(RUN)/loop/tt docs/lock_transient_tt.png \
	  "lock transient, every analog block as transistors (schematic), tt; run: signoff run signoff/pll.toml, $(RUN)/loop/tt"

clean:
	rm -rf build
