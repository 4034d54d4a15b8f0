CELLS := gm_cell load_int load_damp bank tgate vcm_ref strongarm gm_core node_copy
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt_27c_1v20

.PHONY: all netlists rtl model layout test check clean
all: netlists rtl model
	signoff sim signoff/essquad.toml calibrate --corner $(CORNER)

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x -l ../build/xschem/$*.log -o ../build/xschem $*.sch || { cat build/xschem/$*.log; exit 1; }
	@test -s $@

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The Verilog-A view, compiled by OpenVAF for ngspice's pre_osdi. Its parameters a corner
# come from the bench model (model/fit.py).
model: build/model/essquad.osdi

build/model/essquad.osdi: model/essquad.va
	@mkdir -p build/model
	openvaf $< -o $@

# The drawn core: Magic runs the script in build/layout, which it empties first.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/gm_core.gds build/extracted/gm_core_merged.spice

build/layout/gm_core.mag build/layout/gm_core.gds &: layout/gm_core.tcl layout/gm_core_lib.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gm_core.tcl > gm_core.log 2>&1 </dev/null
	@test -s build/layout/gm_core.mag && test -s build/layout/gm_core.gds || { tail -20 build/layout/gm_core.log; exit 1; }

# Magic's extraction with parallel fingers and units merged, which simulates several times faster.
build/extracted/gm_core_merged.spice: build/layout/gm_core.mag build/xschem/gm_core.spice layout/merge_parallel.py
	signoff extract layout/extract.toml gm_core
	python3 layout/merge_parallel.py build/extracted/gm_core.spice $@

test:
	python3 -m pytest -q tests

check: netlists rtl layout test
	python3 layout/rules.py build/layout/gm_core.gds --top gm_core
	signoff run signoff/gm_core.toml
	signoff run signoff/essquad.toml

clean:
	rm -rf build

# LONG VERIFICATION RUNS
# Outside CI. Each runs signoff sim on verify/long.toml, reads the spec/values.csv that it leaves,
# prints its tables and writes them to build/verify/TARGET.txt. SAMPLES, CORNERS (commas between
# them), CODE_STEP (sweep), CODE_SPAN (tail: codes of the table each side of the calibrated
# code), BENCHES, PARTS (review-cases: r5, r9, r8) and JOBS shorten a run for a check.
VERIFY_SAMPLES = $(if $(SAMPLES),--samples $(SAMPLES))
VERIFY_CORNERS = $(if $(CORNERS),--corners $(CORNERS))
VERIFY_STEP = $(if $(CODE_STEP),--code-step $(CODE_STEP))
VERIFY_SPAN = $(if $(CODE_SPAN),--code-span $(CODE_SPAN))
VERIFY_JOBS = --jobs $(or $(JOBS),2)

.PHONY: sweep mismatch tail crossings review-cases model-runs duty
sweep: netlists layout
	python3 verify/sweep.py $(VERIFY_CORNERS) $(VERIFY_STEP) $(VERIFY_JOBS)

mismatch: netlists layout rtl
	python3 verify/mismatch.py $(VERIFY_CORNERS) $(VERIFY_SAMPLES) $(VERIFY_JOBS)

# The 3 sigma trim point at the five corners from the threshold bench, 200 samples a corner.
tail: netlists layout
	python3 verify/tail.py $(VERIFY_CORNERS) $(VERIFY_SAMPLES) $(VERIFY_SPAN) $(VERIFY_JOBS)

crossings: netlists layout rtl
	python3 verify/crossings.py $(VERIFY_CORNERS) $(if $(BENCHES),--benches $(BENCHES)) $(VERIFY_JOBS)

review-cases: netlists layout
	python3 verify/review_cases.py $(VERIFY_CORNERS) $(VERIFY_SAMPLES) $(VERIFY_JOBS) $(if $(OFFSET_CORNERS),--offset-corners $(OFFSET_CORNERS)) $(if $(PARTS),--parts $(PARTS))

# The Verilog-A model fitted at each corner, then its code-to-corner curves, IM3 against the
# tone level with one long spectrum, and its noise density, with the transistors' im3 and
# noise benches beside it at typical (MODEL_ONLY=1 leaves those out).
model-runs: netlists layout rtl
	python3 verify/model_runs.py $(VERIFY_CORNERS) $(VERIFY_JOBS) $(if $(MODEL_ONLY),--model-only)

# The replica offset after chopping at 45%, 50% and 55% clock duty, 30 samples at typical.
duty: netlists layout
	python3 verify/duty.py $(VERIFY_CORNERS) $(VERIFY_SAMPLES) $(VERIFY_JOBS)
