CELLS := gm_cell load_int load_damp bank tgate vcm_ref strongarm gm_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt_27c_1v20

.PHONY: all netlists rtl check clean
all: netlists rtl
	signoff sim signoff/essquad.toml calibrate --corner $(CORNER)

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x -o ../build/xschem $*.sch
	@test -s $@

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

check: netlists rtl
	python3 -m pytest -q tests
	signoff run signoff/essquad.toml

clean:
	rm -rf build
