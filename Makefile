CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := autotransformer pa_core driver bias_dac sense
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

export PDK := ihp-sg13g2

.PHONY: all netlists logic check test main clean

all: netlists logic

netlists: $(NETLISTS)

# xschem exits 0 even when a kit symbol is missing, so the netlist is checked for it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@if grep -q 'IS MISSING' $@; then echo "$@: kit device missing"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subckt"; rm -f $@; exit 1; }

logic: build/logic/cal_ctrl_cosim.vvp

build/logic/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

check:
	tclsh tests/compression_test.tcl

test: all check
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

main: all
	signoff sim signoff/jactap.toml chip --corner tt

clean:
	rm -rf build spec
