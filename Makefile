export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS)) \
            build/netlist/hulver_pll.spice build/netlist/counter.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists counter lock lock-cold test tcltest signoff plots clean

all: netlists lock

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, and runs that
# start in the same second need the in-memory undo buffer
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.xschem.log 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

build/netlist/hulver_pll.spice: cells/hulver_pll.spice
	@mkdir -p build/netlist
	cp $< $@

counter: build/netlist/counter.spice

build/netlist/counter.spice: rtl/counter.sv scripts/synth_counter.tcl scripts/spice_netlist.tcl
	@mkdir -p build/netlist build/counter
	TMPDIR=/tmp yosys -q -c scripts/synth_counter.tcl >build/counter/yosys.log 2>&1 || { tail -n 30 build/counter/yosys.log; exit 1; }

lock: netlists
	signoff sim signoff/hulver.toml lock --corner tt

# the lock from a filter left at 0.1 V by a cold supply, outside CI
lock-cold: netlists
	signoff sim signoff/hulver.toml lock_cold --corner tt

test: netlists tcltest signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec

# doc/*.png from a tune run here and the lock run that `make lock` left
plots: netlists
	@mkdir -p build/plots
	signoff sim signoff/hulver.toml tune --corner tt --out build/plots/tune
	tclsh scripts/plots.tcl tune build/plots/tune/spec/tune/tt/command.log build/plots/tune_tt.dat
	tclsh scripts/plots.tcl lock build/signoff/hulver.sim.lock/spec/lock/tt/loop/loop.txt build/plots/lock_tt.dat
	gnuplot -e "data='build/plots'" scripts/plots.gp
