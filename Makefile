XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists

all: netlists

# ONE LOGGED BENCH RUN
# $(call logged_sim,CONFIG,BENCH,OPTIONS,FOLDER) runs one bench alone into FOLDER, with
# FOLDER.log and FOLDER.time beside it. signoff exits 1 on a missed row as well as on a
# void run, so the exit code is logged and judged later from the log.
logged_sim = @echo "signoff sim $2 $3"; \
  /usr/bin/time -f '%e s wall, %U s user' -o $4.time \
  signoff sim $1 $2 $3 -j 1 --out $4 > $4.log 2>&1; \
  echo "exit $$?" >> $4.log

include $(wildcard mk/*.mk)

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# MAIN JOB AND TESTS
.PHONY: read test

read: netlists ctrl bench-files layout
	signoff sim signoff/cinfuse.toml column --corner tt
	@grep -E '^(fuse [0-9]|bit_errors)' build/signoff/cinfuse.sim.column/spec/column/tt/run.log

test: netlists ctrl bench-files layout
	python3 tests/test_scripts.py
	python3 tests/test_flow_figures.py
	python3 tests/test_model.py
	signoff run signoff/core.toml
	signoff run signoff/cinfuse.toml

# PLOTS
# doc/loop_tt.png is committed; this target makes it again.
.PHONY: plots

plots: netlists ctrl bench-files layout
	@mkdir -p build/plots
	signoff sim signoff/cinfuse.toml plot --corner tt
	python3 doc/plot_loop.py build/plots/loop_tt.txt doc/loop_tt.png
