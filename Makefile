# emprow build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

export PDK := ihp-sg13g2
KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC = TCLLIBPATH=$(CURDIR)/tcl magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
XSCHEM = xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc

CELLS = $(shell tclsh tcl/list_cells.tcl)
BLOCKS = $(shell tclsh tcl/list_cells.tcl blocks)
RINGS = $(shell tclsh tcl/list_cells.tcl rings)
CHAR = build/char
TRACK_SPACE = $(shell sed -n 's/^dict set rowdec6_wl32 track_space_um //p' sizing/rowdec6_wl32.tcl)
STUDY = build/study
JOBS ?= $(shell nproc)
SIZING = tcl/cells.tcl tcl/emprow/rules.tcl tcl/emprow/fold.tcl
SCHEMATICS = $(CELLS:%=build/xschem/%.sch)
NETLISTS = $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
ROWS = build/xschem/emprow_rows8.sch build/xschem/emprow_rows8_ring.sch build/xschem/emprow_rows8.sym build/xschem/rows_tb.sch
FRONT = $(foreach block,emprow_predec3_low emprow_predec3_high emprow_enbuf,build/xschem/$(block).sch build/xschem/$(block)_ring.sch build/xschem/$(block).sym) build/xschem/predec_tb.sch
FILTER = $(foreach block,$(filter emprow_filter_%,$(BLOCKS)),build/xschem/$(block).sch build/xschem/$(block).sym) build/xschem/filter_tb.sch
ROWDEC = build/xschem/emprow_rowdec6.sch build/xschem/emprow_rowdec6.sym build/xschem/function_lower_tb.sch build/xschem/function_upper_tb.sch build/xschem/pins_tb.sch

.PHONY: setup gds netlist bench views char char-runs study study-decks study-filter drc lvs pex layout-checks signoff check test clean

setup: build/.setup
build/.setup: .ci/setup
	bash .ci/setup
	@mkdir -p build && touch $@

# Layouts, with the EXTBlock that Magic leaves out over each rppd
gds:
	rm -rf build/gds
	$(MAGIC) tcl/gds.tcl </dev/null
	python3 layout/extblock.py build/gds/*.gds

# Schematics, symbols and testbenches, typed out from the cell list and the slice list
$(SCHEMATICS) build/xschem/cells_tb.sch &: xschem/cells.tcl xschem/parts.tcl $(SIZING)
	tclsh xschem/cells.tcl build/xschem

$(ROWS) &: xschem/rows.tcl xschem/parts.tcl tcl/emprow/column.tcl sizing/rowdec6_wl32.tcl spice/wl32.spice $(SIZING)
	tclsh xschem/rows.tcl build/xschem

$(FRONT) &: xschem/predec.tcl xschem/parts.tcl tcl/emprow/column.tcl sizing/rowdec6_wl32.tcl sizing/sg13g2.tcl $(SIZING)
	tclsh xschem/predec.tcl build/xschem

$(FILTER) &: xschem/filter.tcl xschem/parts.tcl tcl/emprow/filter.tcl tcl/emprow/column.tcl study/filter_devices.tcl $(SIZING)
	tclsh xschem/filter.tcl build/xschem

# The decoder's schematic places the blocks' symbols
$(ROWDEC) &: xschem/rowdec.tcl xschem/parts.tcl tcl/emprow/rowdec.tcl spice/wl32.spice $(filter %.sym,$(ROWS) $(FRONT) $(FILTER))
	tclsh xschem/rowdec.tcl build/xschem

# LVS netlists, each block's symbols on the library path for the decoder
build/netlist/%.spice: build/xschem/%.sch | build/netlist
	$(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/netlist $<

build/netlist/emprow_rowdec6.spice: $(ROWDEC)

build/netlist build/bench:
	mkdir -p $@ $(HOME)/.xschem

netlist: $(NETLISTS)
	@test -n "$(strip $(CELLS))" || { echo "netlist: tcl/list_cells.tcl printed no cells" >&2; exit 1; }
	@test -n "$(strip $(BLOCKS))" || { echo "netlist: tcl/list_cells.tcl printed no blocks" >&2; exit 1; }

# Testbench decks
bench: build/bench/cells.sp build/bench/rows.sp build/bench/predec.sp build/bench/filter.sp build/bench/function_lower.sp build/bench/function_upper.sp build/bench/pins.sp
build/bench/cells.sp: build/xschem/cells_tb.sch $(SCHEMATICS) xschem/deck.tcl | build/bench
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/bench $<
	tclsh xschem/deck.tcl build/bench/cells_tb.spice $@ "emprow row cell testbench" xschem/cells.tcl

build/bench/rows.sp: build/xschem/rows_tb.sch build/xschem/emprow_rows8.sym xschem/deck.tcl | build/bench
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/bench $<
	tclsh xschem/deck.tcl build/bench/rows_tb.spice $@ "emprow row column testbench" xschem/rows.tcl

build/bench/predec.sp: build/xschem/predec_tb.sch $(filter %.sym,$(FRONT)) xschem/deck.tcl | build/bench
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/bench $<
	tclsh xschem/deck.tcl build/bench/predec_tb.spice $@ "emprow predecoder testbench" xschem/predec.tcl

build/bench/filter.sp: build/xschem/filter_tb.sch $(filter %.sym,$(FILTER)) xschem/deck.tcl | build/bench
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/bench $<
	tclsh xschem/deck.tcl build/bench/filter_tb.spice $@ "emprow supply filter testbench" xschem/filter.tcl

build/bench/function_lower.sp build/bench/function_upper.sp build/bench/pins.sp: build/bench/%.sp: build/xschem/%_tb.sch build/xschem/emprow_rowdec6.sym xschem/deck.tcl | build/bench
	$(XSCHEM) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/build/xschem' -o build/bench $<
	tclsh xschem/deck.tcl build/bench/$*_tb.spice $@ "emprow decoder $(subst _, ,$*) testbench" xschem/rowdec.tcl

# Copy the typed-out views over the committed ones
views: $(SCHEMATICS) $(ROWS) $(FRONT) $(FILTER) $(ROWDEC) build/bench/cells.sp build/bench/rows.sp build/bench/predec.sp build/bench/filter.sp build/bench/function_lower.sp build/bench/function_upper.sp build/bench/pins.sp
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/bench/cells.sp benches/cells.sp
	cp build/bench/rows.sp benches/rows.sp
	cp build/bench/predec.sp benches/predec.sp
	cp build/bench/filter.sp benches/filter.sp
	cp build/bench/function_lower.sp build/bench/function_upper.sp build/bench/pins.sp benches/

# Characterisation of SG13G2 into build/char: the Metal2 lines in Magic and
# in a field solve, the device benches, the stage sizes, a simulation of the
# sized path, and the comparison of every figure with a second method
char-runs: netlist
	rm -rf $(CHAR)
	for bench in tp0 ring cap; do tclsh sizing/char/$$bench.tcl $(CHAR); done
	for corner in tt ss ff; do \
	    EMPROW_CORNER=$$corner EMPROW_CHAR=$(CHAR) EMPROW_TRACK_SPACE=$(TRACK_SPACE) $(MAGIC) sizing/char/wire.tcl </dev/null; \
	    python3 sizing/char/kit_table.py $$corner $(CHAR)/table-$$corner --track-space $(TRACK_SPACE); \
	done
	python3 sizing/char/field.py $(CHAR)/field-tt --track-space $(TRACK_SPACE)
	ls $(CHAR)/*/deck.sp | xargs -n 1 dirname | xargs -P $(JOBS) -n 1 sizing/char/run.sh
	tclsh sizing/collect.tcl $(CHAR) $(CHAR)/sg13g2.tcl
	tclsh sizing/rowdec6.tcl $(CHAR)/sg13g2.tcl $(CHAR)/rowdec6_wl32.tcl
	tclsh sizing/char/path.tcl $(CHAR)/rowdec6_wl32.tcl $(CHAR)/sg13g2.tcl $(CHAR)
	ls -d $(CHAR)/path-* | xargs -P $(JOBS) -n 1 sizing/char/run.sh
	python3 sizing/compare.py $(CHAR) >$(CHAR)/comparison.md

# Copy the measured constants and the stage sizes over the committed ones
char: char-runs
	cp $(CHAR)/sg13g2.tcl $(CHAR)/comparison.md $(CHAR)/rowdec6_wl32.tcl sizing/

# Prototype decks of the study and the supply filter devices, into build/study
study-decks:
	rm -rf $(STUDY)/decks $(STUDY)/devices
	tclsh study/decks.tcl $(STUDY)/decks
	tclsh study/devices.tcl $(STUDY)/devices
	ls -d $(STUDY)/devices/devices-* | xargs -P $(JOBS) -n 1 sizing/char/run.sh
	tclsh study/devices_collect.tcl $(STUDY)/devices $(STUDY)/devices/filter_devices.tcl

# Whole topology and supply filter study, outside CI, then its tables, the
# filter devices and the prototype decks over the committed ones
study: study-decks
	rm -rf $(STUDY)/runs
	tclsh study/study.tcl $(STUDY)/runs
	xargs -P $(JOBS) -n 1 study/run.sh <$(STUDY)/runs/folders.txt
	python3 study/report.py $(STUDY)/runs >$(STUDY)/results.md
	cp $(STUDY)/results.md $(STUDY)/devices/filter_devices.tcl study/
	cp $(STUDY)/decks/*.sp benches/study/

# Supply filter candidates on the chosen topology, outside CI: the PMOS
# candidates and the search of MIM alone first, then the smallest MIM filter
# that the search passes, then their table over the committed one
study-filter: study-decks
	rm -rf $(STUDY)/filter
	tclsh study/filters.tcl $(STUDY)/filter
	xargs -P $(JOBS) -n 1 study/run.sh <$(STUDY)/filter/folders.txt
	python3 study/report.py --mim-search $(STUDY)/filter >$(STUDY)/filter/mim_pf.txt
	tclsh study/filters.tcl $(STUDY)/filter mim $$(cat $(STUDY)/filter/mim_pf.txt)
	xargs -P $(JOBS) -n 1 study/run.sh <$(STUDY)/filter/mim_folders.txt
	python3 study/report.py --candidates $(STUDY)/filter >$(STUDY)/filter/candidates.md
	cp $(STUDY)/filter/candidates.md study/candidates.md

# Whole sign-off on what was just built, then the decoder's address pins at TT
# against the literal inverter's gates and each pin's extracted wire
signoff: setup gds netlist bench char-runs study-decks
	@echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending || true
	signoff run signoff/emprow.toml
	python3 benches/pin_compare.py build/signoff/emprow/spec/pins/tt/run.log build/signoff/emprow/netlists/emprow_rowdec6.spice

# One group of checks while working
drc lvs pex: setup gds netlist bench
	signoff run signoff/emprow.toml --only $@

# Own latch-up and wide-metal checks on every signed-off layout. The design's
# tap rule of 4 um is one of the decoder's slice pairs, so the standalone cells
# are held to the kit's 20 um, and the ring rule applies to the ringed blocks.
# The supply filter holds no NMOS, and its well ties sit on vdd_int, as the
# decoder's do.
layout-checks:
	@test -n "$(strip $(CELLS))" || { echo "layout-checks: tcl/list_cells.tcl printed no cells" >&2; exit 1; }
	@test -n "$(strip $(RINGS))" || { echo "layout-checks: tcl/list_cells.tcl printed no ringed block" >&2; exit 1; }
	failed=0; \
	for cell in $(CELLS); do \
	    python3 checks/latchup.py build/gds/$$cell.gds --tap-rule 20 || failed=1; \
	done; \
	for cell in $(BLOCKS); do \
	    set --; \
	    case " $(RINGS) " in *" $$cell "*) set -- --ring;; esac; \
	    case $$cell in \
	        emprow_rows*) set -- "$$@" --frames 'emprow_slice_*';; \
	        emprow_predec3_*) set -- "$$@" --frames 'emprow_predec3_*_row*';; \
	        emprow_enbuf*) set -- "$$@" --frames 'emprow_enbuf_row*';; \
	        emprow_filter_*) set -- "$$@" --no-nmos --well-supply vdd_int;; \
	        emprow_rowdec6) set -- "$$@" --frames 'emprow_slice_*' --frames 'emprow_predec3_*_row*' --frames 'emprow_enbuf_row*' --well-supply vdd_int;; \
	    esac; \
	    python3 checks/latchup.py build/gds/$$cell.gds "$$@" || failed=1; \
	done; \
	for cell in $(CELLS) $(BLOCKS); do \
	    python3 checks/wide_metal.py build/gds/$$cell.gds || failed=1; \
	done; \
	test $$failed = 0 || { echo "layout-checks: failed" >&2; exit 1; }; \
	echo "layout-checks: every layout passed"

check: setup netlist
	python3 -m pytest -v tests

test: check signoff layout-checks

clean:
	rm -rf build
