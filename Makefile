PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CORNER ?= tt
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
HEADERS := build/hdr/tt.spice build/hdr/ss.spice build/hdr/ff.spice

.PHONY: all netlists headers test review channel lane signoff check clean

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
	$(PYTHON) -m pytest -q tests

channel: headers
	@mkdir -p build/img
	$(PYTHON) model/check_ladder.py
	$(PYTHON) model/channel.py --plot build/img/channel_loss.png --corner tt

# short decks of the design review, typical corner unless named
REVIEW_DECKS := esd_pad_cap bias_gen vref_dac preamp drv6 drv6_cin clkdiv_iq strobe_ser sampler path_offset
REVIEW_LOGS := $(REVIEW_DECKS:%=build/review/%.log) build/review/legs.log \
	build/review/deskew_tt.log build/review/deskew_ff.log build/review/deskew_ss.log

review: $(REVIEW_LOGS)

# run a review deck into $@, show its tail on failure, then its figures under a label
define review_run
	@mkdir -p build/review
	$(1) > $@.run 2>&1 || { tail -20 $@.run; exit 1; }
	@mv $@.run $@
	@grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $@ | sed 's/^/$(2): /'
endef

build/review/%.log: bench/review/%.sp netlists headers
	$(call review_run,ngspice -b $<,$*)

build/review/legs.log: bench/review/legs.tcl netlists headers
	$(call review_run,tclsh bench/review/legs.tcl build/hdr/tt.spice,legs)

build/review/deskew_tt.log: SWEEP = tap0
build/review/deskew_ff.log build/review/deskew_ss.log: SWEEP = ends
build/review/deskew_%.log: bench/review/deskew_line.tcl netlists headers
	$(call review_run,tclsh bench/review/deskew_line.tcl $* -sweep $(SWEEP),deskew_line $*)

lane: netlists headers
	tclsh bench/lane.tcl --corner $(CORNER) --plot doc/img/lane_eye_$(CORNER).png

signoff: netlists
	signoff run signoff/runslew.toml

# signoff first: its lane is the long pole, and the review decks run beside it
check: netlists headers
	$(MAKE) -j4 signoff test channel review

clean:
	rm -rf build
