PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CORNER ?= tt
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
HEADERS := build/hdr/tt.spice build/hdr/ss.spice build/hdr/ff.spice

# drawn cells of the deskew line, one Magic script a cell
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(filter-out layout/lib%,$(LAYOUT_SCRIPTS)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every configuration in signoff/ but the locked limits it includes
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists headers layout layout-picture test review review-check channel lane logic twin_tables impedance review-corners review-deser8 tie-code model delay settle extracted crossed results signoff check beside clean

all: netlists headers

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

headers: $(HEADERS)

build/hdr/%.spice: bench/corner.tcl
	@mkdir -p build/hdr
	tclsh bench/corner.tcl $* > $@

test:
	tclsh tests/test_measure.tcl
	tclsh tests/test_lane.tcl
	tclsh tests/test_header.tcl
	tclsh tests/test_legs.tcl
	tclsh tests/test_deskew_figures.tcl
	tclsh tests/test_twin.tcl
	tclsh tests/test_impedance.tcl
	tclsh tests/test_offset.tcl
	tclsh tests/test_tie_code.tcl
	tclsh tests/test_deser8_review.tcl
	tclsh tests/test_review_results.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_edges.tcl
	tclsh tests/test_settle.tcl
	$(PYTHON) -m pytest -q tests

channel: headers
	@mkdir -p build/img
	$(PYTHON) model/check_ladder.py
	$(PYTHON) model/channel.py --plot build/img/channel_loss.png --corner tt

# short decks of the design review, one log a deck and corner in build/review/CORNER
REVIEW_DECKS := esd_pad_cap esd_sec rail_clamp bias_gen vref_dac preamp drv6 drv6_cin clkdiv_iq strobe_ser sampler path_offset
REVIEW_LOGS := $(REVIEW_DECKS:%=build/review/tt/%.log) build/review/tt/legs.log build/review/ff/fine_swing.log \
	$(foreach corner,tt ss ff,build/review/$(corner)/deskew_line.log)

# decks that take their corner from the generated header
CORNER_DECKS := preamp clkdiv_iq strobe_ser path_offset esd_sec rail_clamp
CORNER_LOGS := $(foreach corner,ss ff,$(CORNER_DECKS:%=build/review/$(corner)/%.log))

# The decks kept in make check guard a row of the design review that no
# signoff bench covers. bias_gen starts the bias from a 1 us and a 10 ns
# supply ramp and powers it down, which no bench does. vref_dac runs every
# code through the transmission-gate tree, where the lane and offset benches
# set one code each. strobe_ser changes the strobe phase on transistors,
# which the logic bench checks on RTL only. rail_clamp takes an HBM-like zap
# and a supply ramp, and no bench applies either.
REVIEW_CHECK_LOGS := $(patsubst %,build/review/tt/%.log,bias_gen vref_dac strobe_ser rail_clamp)

REVIEW_RESULTS := tclsh bench/review/results.tcl
REVIEW_LOCK := flock build/review/results.lock

review: $(REVIEW_LOGS)
	$(REVIEW_LOCK) $(REVIEW_RESULTS) -command "make review" $^

review-corners: $(CORNER_LOGS)
	$(REVIEW_LOCK) $(REVIEW_RESULTS) -command "make review-corners" $^

review-check: $(REVIEW_CHECK_LOGS)
	$(REVIEW_LOCK) $(REVIEW_RESULTS) -command "make review-check" $^

# A failed deck leaves its log as $@.fail and no $@, so it reruns next time;
# the results file then records it and the target above fails.
define review_run
	@mkdir -p $(@D)
	@rm -f $@ $@.fail
	@echo 'command: $(1)' > $@.run
	@echo "commit: $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- Makefile bench spice xschem || echo ' with uncommitted changes')" >> $@.run
	@/usr/bin/time -o $@.time -f '%e %U %S %M' $(1) >> $@.run 2>&1; status=$$?; \
	if [ $$status -eq 0 ]; then mv $@.run $@; \
	else echo "exit status $$status" >> $@.run; mv $@.run $@.fail; tail -20 $@.fail; fi
	@test ! -f $@ || grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $@ | sed 's/^/$(2): /'
endef

build/review/tt/%.log: bench/review/%.sp netlists headers build/review/sc_hd.spice
	$(call review_run,ngspice -b -D corner=tt $<,$* tt)

build/review/ss/%.log: bench/review/%.sp netlists headers build/review/sc_hd.spice
	$(call review_run,ngspice -b -D corner=ss $<,$* ss)

build/review/ff/%.log: bench/review/%.sp netlists headers build/review/sc_hd.spice
	$(call review_run,ngspice -b -D corner=ff $<,$* ff)

# the kit's standard cells that the decks drive and load with
build/review/sc_hd.spice: bench/stdcells.tcl
	tclsh bench/stdcells.tcl $@ inv_1 inv_2 inv_4 buf_2 clkbuf_4

build/review/tt/legs.log: bench/review/legs.tcl netlists headers
	$(call review_run,tclsh bench/review/legs.tcl build/hdr/tt.spice,legs tt)

build/review/tt/deskew_line.log: SWEEP = tap0
build/review/ss/deskew_line.log build/review/ff/deskew_line.log: SWEEP = ends
build/review/%/deskew_line.log: bench/review/deskew_line.tcl netlists headers
	$(call review_run,tclsh bench/review/deskew_line.tcl $* -sweep $(SWEEP),deskew_line $*)

# strobe tie code from the path deck and the line's delay ends at each corner
TIE_INPUTS := $(foreach corner,tt ss ff,build/review/$(corner)/path_offset.log build/review/$(corner)/deskew_table.txt)

tie-code: $(TIE_INPUTS)
	tclsh bench/review/tie_code.tcl $(foreach corner,tt ss ff,$(corner) build/review/$(corner)/path_offset.log build/review/$(corner)/deskew_table.txt)

build/review/%/deskew_table.txt: bench/review/deskew_line.tcl netlists headers
	@mkdir -p $(@D)
	tclsh bench/review/deskew_line.tcl $* -sweep ends -table $@ -dir build/run/deskew/tie_$* > $(@D)/deskew_ends.log

lane: netlists headers
	tclsh bench/lane.tcl --corner $(CORNER) --plot doc/img/lane_eye_$(CORNER).png

# lint, then the Verilator bench around the twin and the Icarus reset test in build/logic
logic:
	verilator --lint-only -Wall --top-module runslew_byte rtl/*.sv
	tclsh bench/logic.tcl

twin_tables:
	tclsh tests/cases/twin_gen.tcl

# the impedance bench outside signoff, on the nominal models of the corner
IMPEDANCE_CELLS := $(patsubst %,build/xschem/%.spice,drv_pre pu_leg pd_leg pu_half pd_half zq_cmp)

build/impedance/cells.spice: $(IMPEDANCE_CELLS)
	@mkdir -p build/impedance
	cat $^ > $@

impedance: build/impedance/cells.spice headers
	tclsh bench/impedance.tcl --header build/hdr/$(CORNER).spice \
	  --netlist build/impedance/cells.spice --dir build/run/impedance_$(CORNER)
model: netlists headers
	tclsh bench/model.tcl --corner $(CORNER)

# the delay bench outside signoff over every code, into build/run/delay/$(CORNER);
# bench/delay_full.tcl reads its tables into doc/results/delay_full.txt;
# EXTRACTED=build/extracted runs the drawn leaves from their extraction
delay: netlists headers $(if $(EXTRACTED),extracted)
	@mkdir -p build/run/delay
	git describe --always --dirty > build/run/delay/$(CORNER).commit
	tclsh bench/delay.tcl -corner $(CORNER) -sweep all -pattern all $(if $(EXTRACTED),-extracted $(EXTRACTED)) > build/run/delay/$(CORNER).out || { cat build/run/delay/$(CORNER).out; exit 1; }
	cat build/run/delay/$(CORNER).out

# the line's delay while its fine code steps and after a supply ramp, on the
# schematic, into build/run/settle/$(CORNER)
settle: netlists headers
	tclsh bench/settle.tcl --corner $(CORNER) --dir build/run/settle/$(CORNER)

# the drawn leaves of the line as each one's own signoff run extracted them
LINE_DRAWN := fine_stage coarse_buf mux4

extracted:
	@mkdir -p $(or $(EXTRACTED),build/extracted)
	@for cell in $(LINE_DRAWN); do path=build/signoff/$$cell/netlists/$$cell.spice; \
	  grep -qs "extracted by Magic" $$path || { echo "no extraction of $$cell in $$path, run signoff run signoff/$$cell.toml"; exit 1; }; \
	  cp $$path $(or $(EXTRACTED),build/extracted)/; done

# deser8 of the history's flat schematic against its spice/ level at tt, ss,
# ff and the crossed corners
review-deser8: netlists
	tclsh bench/review/deser8.tcl

# each block's shortest bench at the crossed corners, outside CI; writes doc/crossed.rst
crossed: netlists
	tclsh bench/crossed.tcl -jobs 3

# the figures of the last signoff run into doc/results, one file a bench
results:
	tclsh bench/results.tcl

# a script draws into the current folder and writes CELL.mag and CELL.gds;
# Magic exits 0 after a Tcl error, so the old views go first
layout: $(LAYOUTS)

# the drawn cells side by side in the kit's colours; the klayout module is in PYTHON_EXE
layout-picture: layout
	$(or $(PYTHON_EXE),$(PYTHON)) layout/picture.py --out doc/img/deskew_cells.png $(LAYOUTS:.mag=.gds)

build/layout/%.mag: layout/%.tcl $(wildcard layout/lib*.tcl)
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ && test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

# each configuration whole, the drawn cells first; one that fails does not
# stop the others, and make fails at the end
signoff: netlists layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# signoff first: its lane is the long pole, and the tests and review decks
# run beside it under nice
check: netlists headers layout
	$(MAKE) -j2 signoff beside

beside:
	nice -n 10 $(MAKE) -j3 test channel review-check

clean:
	rm -rf build
