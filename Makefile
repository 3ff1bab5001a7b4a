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
	$(PYTHON) -m pytest -q tests

channel: headers
	$(PYTHON) model/check_ladder.py --header build/hdr/tt.spice
	$(PYTHON) model/channel.py --plot doc/img/channel_loss.png

review: netlists headers
	tclsh bench/review/run.tcl $(CORNER)

lane: netlists headers
	tclsh bench/lane.tcl --corner $(CORNER) --plot doc/img/lane_eye_$(CORNER).png

signoff: netlists
	signoff run signoff/runslew.toml

check: netlists headers test channel review signoff

clean:
	rm -rf build
