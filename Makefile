CELLS := gm_cell load_int load_damp bank tgate vcm_ref strongarm gm_core node_copy
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt_27c_1v20

.PHONY: all netlists rtl layout check clean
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

# The drawn core: Magic runs the script in build/layout, which it empties first.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/gm_core.gds

build/layout/gm_core.mag build/layout/gm_core.gds &: layout/gm_core.tcl layout/gm_core_lib.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/gm_core.tcl > gm_core.log 2>&1 </dev/null
	@test -s build/layout/gm_core.mag && test -s build/layout/gm_core.gds || { tail -20 build/layout/gm_core.log; exit 1; }

check: netlists rtl
	python3 -m pytest -q tests
	signoff run signoff/essquad.toml

clean:
	rm -rf build
