# costap everyday actions

CONFIG ?= signoff/costap.toml
BENCH ?= top
CORNER ?= tt

.PHONY: all setup test sim run signoff netlists plots taps-mismatch crossed layout layout-plot

all: test

setup:
	bash .ci/setup

test: setup
	tclsh tests/run.tcl

sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

run: setup layout
	@echo "run: the whole macro at tt (about 2650 MOS) from power-down through lock, a one-hit power"
	@echo "run: window and 32 hits one bin apart; it takes about 23 CPU-minutes on one core"
	signoff sim $(CONFIG) top_sweep --corner tt --samples 0 --out build/run

signoff: setup layout
	signoff run $(CONFIG)

netlists:
	tclsh cells/gen/interpolator.tcl > cells/interpolator.spice
	tclsh cells/gen/core.tcl > cells/core.spice
	tclsh cells/gen/costap.tcl > cells/costap.spice
	tclsh benches/gen/top.tcl top > benches/top.sp
	tclsh benches/gen/top.tcl top_sweep > benches/top_sweep.sp
	tclsh benches/gen/top.tcl standby > benches/standby.sp
	tclsh benches/gen/top.tcl taps > benches/taps.sp
	tclsh benches/gen/line.tcl line > benches/line.sp
	tclsh benches/gen/line.tcl startup > benches/startup.sp

taps-mismatch: setup layout
	@echo "taps-mismatch: the taps bench at tt and ss_cold, nominal and five mismatch seeds each, about"
	@echo "taps-mismatch: 15 CPU-minutes a run; the record lists failed runs too"
	-signoff sim signoff/costap.toml taps --corner tt,ss_cold --samples 5 -j 8 --out build/taps-mismatch
	tclsh scripts/taps_record.tcl build/taps-mismatch runs/taps-mismatch.md

crossed: setup layout
	@echo "crossed: each block's shortest bench at the four crossed corners of runs/crossed.toml, about"
	@echo "crossed: 3 CPU-hours; runs/crossed-corners.md records what they gave"
	-signoff sim runs/crossed.toml line startup bias trim latch standby --corner ss_cold_typ_rc,ff_hot_low,ss_fast_rc,ff_slow_rc --samples 0 -j 8 --out build/crossed 2>&1 | tee build/crossed.log

plots:
	tclsh scripts/plot_bins.tcl build/run/spec/top_sweep/tt/post.log doc/bin_widths.png "top_sweep at tt, schematic"

MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic keeps going after a script error, so the GDS is removed first and must come back
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@sed -n 's/^core.tcl: /layout: /p' build/layout/magic.log
	@test -f build/layout/core.gds || { grep -i error build/layout/magic.log; echo "layout: core.tcl failed"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png 1200
