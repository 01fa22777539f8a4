# Sikar: Q-enhanced 6.0 GHz bandpass filter on IHP SG13G2.
#   make        build the logic and run the whole circuit at typical (prints code, flag, gain)
#   make test   everything CI runs: the project's own tests, then signoff on each configuration
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
REDUCED := $(patsubst layout/%.tcl,build/extracted/reduced/%.spice,$(wildcard layout/*.tcl))

.PHONY: crossings review-r4 review-r6 trim-own
.PHONY: all rtl layout extracted whole test test-own test-meas test-rtl signoff runtimes pending clean

all: whole

rtl: build/rtl/sikar_seq_cosim.vvp build/rtl/tb_seq_edges.vvp

build/rtl/sikar_seq_cosim.vvp: rtl/sikar_seq.sv bench/sikar_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ bench/sikar_seq_cosim.sv rtl/sikar_seq.sv

build/rtl/tb_seq_edges.vvp: rtl/sikar_seq.sv tests/rtl/tb_seq_edges.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sikar_seq.sv tests/rtl/tb_seq_edges.sv

# drawn blocks: one Magic Tcl script a block, on the kit's device generators (GDS and .mag in build/)
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.log; exit 1; }

# extracted netlists for the whole-circuit runs: each block's own LVS match and C extraction
# (signoff extract), then parallel fingers merged and dummies dropped (layout/reduce.py)
extracted: $(REDUCED)

build/extracted/reduced/%.spice: build/layout/%.gds layout/reduce.py signoff/%.toml design/%.spice
	@mkdir -p build/extracted/reduced
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# the main job: the whole circuit, trimmed by its own sequencer, at the typical corner
whole: rtl layout extracted
	signoff sim signoff/sikar.toml whole --corner tt --samples 0

test: rtl test-own signoff runtimes pending

test-own: test-meas test-rtl

test-meas:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/tb_seq_edges.vvp
	vvp -n build/rtl/tb_seq_edges.vvp

signoff: rtl layout extracted
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# wall time of each simulation run of the last sign-off (its command file is written at the
# start of a run, its log at the end); design review R9 asks at most 5 minutes a trimmed run
runtimes:
	@echo "== run times (s) of the last signoff run"
	@for c in build/signoff/*/spec/*/*/; do \
	  for s in run.log command.log; do \
	    if [ -f "$$c$$s" ] && [ -f "$$c$$s.cmd" ]; then \
	      echo "$$(( $$(stat -c %Y "$$c$$s") - $$(stat -c %Y "$$c$$s.cmd") )) $${c#build/signoff/}"; fi; \
	  done; done | sort -n | awk '{printf "%6d  %s\n", $$1, $$2}'

# record runs outside CI (results in doc/records/): crossings of the specification's ranges,
# design review R4 (trim with open ports) and R6 (line-loss TC bracket), and the trim at each
# corner's own conditions (design review G1)
crossings: rtl layout extracted
	bench/records.sh crossings
review-r4: rtl layout extracted
	bench/records.sh r4
review-r6: rtl layout extracted
	bench/records.sh r6
trim-own: rtl layout extracted
	bench/records.sh trim_own

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
