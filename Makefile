# Sikar: Q-enhanced 6.0 GHz bandpass filter on IHP SG13G2.
#   make        build the logic and run the whole circuit at typical (prints code, flag, gain)
#   make test   everything CI runs: the project's own tests, then signoff on each configuration
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml signoff/dev_%.toml,$(CONFIGS))

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JINV    := build/extracted/jinv387.spice build/extracted/jinv204.spice
REDUCED := $(patsubst layout/%.tcl,build/extracted/reduced/%.spice,$(filter-out layout/jinv%,$(wildcard layout/*.tcl)))

.PHONY: spread-record absorber-record drawn-record crossings review-r4 review-r6 loss-law k-tradeoff trim-own detector-sweep step-limit stability-attempts model-records model-params datasheet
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

build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.log; exit 1; }

# extracted netlists for the whole-circuit runs: each block's own LVS match and C extraction
# (signoff extract), then parallel fingers merged and dummies dropped (layout/reduce.py)
extracted: $(REDUCED) $(JINV)

build/extracted/reduced/%.spice: build/layout/%.gds layout/reduce.py signoff/%.toml design/%.spice
	@mkdir -p build/extracted/reduced
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# the two J-inverter cells share one configuration (signoff/jinv.toml); with no transistor in
# them there is nothing to reduce, and the whole-die runs take the extraction as it is
$(JINV): build/extracted/jinv%.spice: build/layout/jinv%.gds signoff/jinv.toml design/jinv%.spice
	signoff extract signoff/jinv.toml jinv$*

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

# simulation cost of the last sign-off (tools/runcost.py): each run's wall time (its command file
# is written at the start of a run, its log at the end) and ngspice data rows, fault reruns apart,
# and core-minutes a configuration; fails over design review H5's budgets (trim-class runs of
# sikar, rows of a trim run). Design review R9 asks at most 5 minutes a trimmed run
runtimes:
	@$(PYTHON) tools/runcost.py --root build/signoff

# record runs outside CI (results in doc/records/): crossings of the specification's ranges,
# design review R4 (trim with open ports) and R6 (line-loss TC bracket), and the trim at each
# corner's own conditions (design review G1)
crossings: rtl layout extracted
	tools/records.sh crossings
# the die on its drawn leaves against its schematics, trimmed at four corners and 8 samples, and
# each drawn block's own row (design review J1; doc/records/drawn.md)
drawn-record: rtl layout extracted
	tools/records.sh drawn
review-r4: rtl layout extracted
	tools/records.sh r4
review-r6: rtl layout extracted
	tools/records.sh r6
# the line-loss law (design review H6): the trimmed die and the lines alone with the design's law
# (series R' constant), R' as sqrt(f) and R' as f (fixture/resonator_sqrtf.spice and
# _constq.spice, written by fixture/line_law.py), at tt, slow_cold, slow_hot and fast_cold
loss-law: rtl layout extracted
	tools/records.sh loss_law
trim-own: rtl layout extracted
	tools/records.sh trim_own
# the normal-mode fraction k against loss, bandwidth, mu and the stable region at the four corners
# (design review H6; bench/k_tradeoff.py, doc/records/ktable.md)
k-tradeoff: rtl layout extracted
	tools/records.sh ktable
# the spread of x after the one trim (design review K2, K6 to K9; doc/records/spread.md): x on
# transistors at the held code and the parts of its drift at the four corners, the crossings and
# tt and ff hot at high supply (bench/spread.py, block runs), and the goals from the trimmed die
spread-record: rtl layout extracted
	tools/records.sh spread
# the port absorber at each port (design notes T5), the mu >= 1 attempt that came closest, rerun on
# this design: its loss at slow_hot and mu at the four corners (doc/records/absorber.md)
absorber-record: rtl layout extracted
	tools/records.sh absorber

# the full detector sweep on the whole die (design review R1: codes onset-2 ... onset+4, one trial
# step each), and the step limits of the trim run against 20 ps throughout (design notes W9)
detector-sweep: rtl layout extracted
	tools/records.sh detector
step-limit: rtl layout extracted
	tools/records.sh step

# design review H6's attempts at unconditional stability on ideal decks (doc/records/stability_attempts.md)
stability-attempts:
	$(PYTHON) bench/stability_ideal.py --record

# the model's records (doc/records/model.md): S21 against the code, the trimmed die over temperature
model-records: rtl layout extracted
	tools/records.sh model

# the sequencer bench's plant parameters (tests/cases/model_params_*.txt, generated files): the
# model bench's trim-point fit at each process corner (tt, ss through slow_hot, ff through fast_cold)
model-params: rtl layout extracted
	@set -e; for c in tt:tt slow_hot:ss fast_cold:ff; do \
	  corner=$${c%%:*}; proc=$${c##*:}; \
	  signoff sim signoff/sikar.toml model --corner $$corner --samples 0 --out build/model_params/$$corner; \
	  { echo "# Generated by make model-params: the model bench's trim-point parameters at corner $$corner (process $$proc)."; \
	    cat build/model_params/$$corner/spec/model/$$corner/params_trim.txt; } > tests/cases/model_params_$$proc.txt; \
	done

# the datasheet's plots (doc/img/*.png): the trimmed S21 at each corner and a trim waveform
# (doc/records/datasheet.md), the model's S21 against the code (make model-records), the layouts
datasheet: rtl layout extracted
	tools/records.sh datasheet
	$(PYTHON) doc/plots/datasheet_plots.py
	@for c in pair dac frac_mirror; do $$PYTHON_EXE doc/plots/layout_png.py build/layout/$$c.gds doc/img/layout_$$c.png; done
	@for c in cgm_ref peak_det strongarm jinv387 jinv204; do \
	  $$PYTHON_EXE doc/plots/layout_png.py build/layout/$$c.gds doc/img/layout_$$c.png --width 500; done
	$$PYTHON_EXE doc/plots/layout_png.py build/layout/kick.gds doc/img/layout_kick.png --width 300

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
