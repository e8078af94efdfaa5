CELLS := pair tail bank varactors pa divider ota_bias ota_headroom bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/stiltstack.toml

PYTHON := python3
PYTHON_EXE ?= python3

# the kit's xschemrc is sourced through PDK, and xschem exits 10 without a word when it is unset
export PDK ?= sky130A

.PHONY: all netlist layout extract plot pydeps tx settle tune loops model class_c check signoff times crossings sweep-power sweep-supply sweep-temperature sweep-divider mismatch plots plots-model clean

all: netlist

netlist: $(NETLISTS)

# numpy for the post scripts, pytest for the tests
pydeps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

# the drawn core; the script exits 1 when two wires of different nets come too close
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null

# Magic's extraction with the fingers of each transistor merged, as the schematic writes them
extract: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds layout/merge_fingers.py layout/extract.toml $(NETLISTS) spice/core.spice
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@

plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/plots/core_layout.png

# the nominal cell only; its figures are printed and judged by make signoff, so a
# missed row does not fail here, only a bench that printed no figures
tx settle tune loops model class_c: netlist extract pydeps
	@mkdir -p build
	@signoff sim $(CONFIG) $@ --corner tt --samples 0 --out build/signoff/$@ | tee build/$@.log; \
	grep -q '^$@ tt[^:]*: [a-z_0-9]*=[-0-9]' build/$@.log || \
	  { echo "$@: no figures printed, see build/$@.log"; exit 1; }

check: netlist pydeps
	$(PYTHON) -m pytest -q tests

signoff: netlist extract pydeps
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# cpu time of each bench at each corner, one run at a time, mismatch samples left out;
# a bench whose rows miss exits 1, which time reports beside its figures
times: netlist extract pydeps
	@for bench in tx settle tune loops; do \
	  for corner in tt slow_cold fast_hot fast_cold; do \
	    /usr/bin/time -f "$$bench $$corner %U s user %S s system %e s wall, exit %x" \
	      signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 > /dev/null; \
	  done; \
	done

# the crossings of the specification's ranges, run once outside CI; the four
# corners of the sign-off are run again with them
crossings: netlist extract pydeps
	@status=0; for bench in tx settle tune loops; do \
	  signoff sim crossings/stiltstack.toml $$bench --samples 0 || status=1; \
	done; exit $$status

# longer records, run outside CI; each writes its own folder under build/signoff and
# exits non-zero when a row misses, which the datasheet records with the figures
sweep-power: netlist extract pydeps
	signoff sim $(CONFIG) tx --corner tt --samples 0 --at pcode=0,1,2,3 --out build/signoff/sweep_power

sweep-supply: netlist extract pydeps
	signoff sim $(CONFIG) tx --corner tt --samples 0 --at vdd=1.71,1.8,1.89 --out build/signoff/sweep_supply

sweep-temperature: netlist extract pydeps
	@status=0; for corner in tt_m40 tt_0 tt_27 tt_85; do \
	  signoff sim sweeps/temperature.toml tx --corner $$corner --samples 0 --out build/signoff/sweep_$$corner || status=1; \
	done; exit $$status

sweep-divider: netlist extract pydeps
	signoff sim $(CONFIG) gfsk --corner tt --at div=0,1,2,3,4,5,6,7 --out build/signoff/sweep_divider

mismatch: netlist extract pydeps
	signoff sim $(CONFIG) tx --corner tt --samples 100 --out build/signoff/mismatch

plots: pydeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py $(RUN) --sweep build/signoff/sweep_power --model $(MODEL)

# the model's plots alone (ISF, phase noise against offset) from a run of the model bench
plots-model: pydeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py --model $(MODEL)

clean:
	rm -rf build
