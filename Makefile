CELLS := pair tail bank varactors pa divider ota_bias ota_headroom bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/stiltstack.toml

.PHONY: all netlist tx settle tune loops check signoff clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

tx settle tune loops: netlist
	signoff sim $(CONFIG) $@ --corner tt

check: netlist
	python3 -m pytest -q tests

signoff: netlist
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
