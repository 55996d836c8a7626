CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := autotransformer vpa_network pa_core pa_feed driver bias_dac sense inner_clamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

export PDK := ihp-sg13g2

.PHONY: all netlists logic layout reduced plots datasheet-plots check blocks test main crossings clean

all: netlists logic layout reduced

netlists: $(NETLISTS)

# xschem exits 0 even when a kit symbol is missing, so the netlist is checked for it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@if grep -q 'IS MISSING' $@; then echo "$@: kit device missing"; rm -f $@; exit 1; fi
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subckt"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/pa_core.gds build/layout/inner_clamp.gds

# magic writes the device cells beside the top cell, so it runs inside build/layout
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/implants.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s build/layout/$*.mag || { echo "magic wrote no layout, see build/layout/$*.log"; exit 1; }
	tclsh layout/implants.tcl $@

reduced: build/reduced/pa_core.spice build/reduced/inner_clamp.spice

# the extracted cells that the benches simulate, one multi-finger device per schematic instance
build/reduced/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl layout/reduce.tcl
	@mkdir -p build/reduced
	rm -f build/reduced/$*.magic.spice
	cd build/reduced && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > $*.extract.log 2>&1
	@test -s build/reduced/$*.magic.spice || { echo "magic extracted nothing, see build/reduced/$*.extract.log"; exit 1; }
	tclsh layout/reduce.tcl build/reduced/$*.magic.spice build/xschem/$*.spice $@

plots: doc/pa_core_layout.png doc/inner_clamp_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/$*.gds $@

# datasheet plots from whatever signoff sim runs are in build/signoff; the PNGs are committed
datasheet-plots:
	tclsh plots/plots.tcl $(RUN)

logic: build/logic/cal_ctrl_cosim.vvp

build/logic/cal_ctrl_cosim.vvp: rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

check:
	tclsh tests/compression_test.tcl
	tclsh tests/stress_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/settle_test.tcl
	tclsh tests/crossings_test.tcl
	tclsh tests/iq_probe_test.tcl
	tclsh tests/cal_post_test.tcl
	tclsh tests/settled_test.tcl
	tclsh tests/reduce_test.tcl

# the configurations run side by side (the core's own one needs a core or two for its DRC and LVS),
# each into its log, printed whole once it has ended
test: all check
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# design testbenches of the leaf cells, run outside sign-off with the kit's .spiceinit in the root
blocks: netlists
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit .spiceinit
	for bench in benches/blocks/*_tb.sp; do \
	  ngspice -b $$bench > build/blocks/$$(basename $$bench .sp).log 2>&1 || exit 1; \
	done

main: all
	signoff sim signoff/jactap.toml chip --corner tt

# crossings run outside CI, one bench a target and its corners in turn, because two runs of
# the same bench share one signoff folder; --samples 0 leaves out the mismatch rows of cal
CROSSINGS := sf fs ff_hot_low ss_cold_high ff_wcs ss_bcs
CROSSING_BENCHES := lp_pae hp_pae cal

crossings: all
	rm -rf build/crossings
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(MAKE) -j2 $(CROSSING_BENCHES:%=crossing-%)
	tclsh crossings/table.tcl build/crossings build/crossings/table.md "$(CROSSING_BENCHES)"

crossing-%:
	@for corner in $(CROSSINGS); do \
	  echo "$* at $$corner"; \
	  signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
	  echo $$? > build/crossings/$*.$$corner.status; \
	done

clean:
	rm -rf build spec .spiceinit
