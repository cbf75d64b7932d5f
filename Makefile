export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS)) \
            build/netlist/hulver_pll.spice build/netlist/counter.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists counter model layout lock start-phase lock-cold lock-reference lock-supply tune-wiring test tcltest signoff plots datasheet clean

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

# the counter through the stock OpenROAD flow into build/flow, timed at the
# slow and fast corners, as the bench that CI runs
.PHONY: flow
flow:
	signoff sim signoff/hulver.toml flow --corner tt

# the loop model and the counter's logic bench, under Verilator
VERILATOR := verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-UNUSEDSIGNAL \
  -Wno-ZERODLY -Wno-SYNCASYNCNET -Wno-PROCASSINIT
MODEL_SOURCES := model/hulver_loop.sv rtl/counter.sv

model: build/model/model_run build/model/logic_bench

build/model/model_run: $(MODEL_SOURCES) model/model_run.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module model_run -Mdir build/model/model_run.obj -o ../model_run \
	  $^ >build/model/model_run.log 2>&1 || { tail -n 30 build/model/model_run.log; exit 1; }

build/model/logic_bench: $(MODEL_SOURCES) model/logic_bench.sv
	@mkdir -p build/model
	$(VERILATOR) --top-module logic_bench -Mdir build/model/logic_bench.obj -o ../logic_bench \
	  $^ >build/model/logic_bench.log 2>&1 || { tail -n 30 build/model/logic_bench.log; exit 1; }

layout: build/layout/vco_core.gds build/pex/vco_core.spice

# Magic writes its resistors without EXTBlock and rhigh without nSD, which the
# DRC deck and the extraction both need, so the GDS is finished with klayout.
# The cells named after it hold rhigh.
build/layout/vco_core.gds: layout/vco_core.tcl scripts/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/vco_core.tcl </dev/null >build/layout/vco_core.log 2>&1
	@test -s $@ || { tail -n 30 build/layout/vco_core.log; exit 1; }
	$(PYTHON_EXE) scripts/extblock.py $@ vco_core_rfilt

# the core's extraction with its fingers merged, which the benches simulate
build/pex/vco_core.spice: build/layout/vco_core.gds layout/extract.tcl scripts/pex_merge.tcl build/netlist/vco_core.spice
	@mkdir -p build/pex
	@rm -f $@ build/pex/vco_core.magic.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/extract.tcl </dev/null >build/pex/extract.log 2>&1
	@test -s build/pex/vco_core.magic.spice || { tail -n 30 build/pex/extract.log; exit 1; }
	tclsh scripts/pex_merge.tcl vco_core build/pex/vco_core.magic.spice build/netlist/vco_core.spice $@

lock: netlists layout
	signoff sim signoff/hulver.toml lock --corner tt

# the lock from a filter left at 0.1 V by a cold supply, outside CI
lock-cold: netlists layout
	signoff sim signoff/hulver.toml lock_cold --corner tt

# the lock run with vdd through a 1 nH bond wire to the on-chip decoupling and
# the supply 20 mV lower from 2.0 us, run on to 3.0 us, outside CI
lock-supply: netlists layout
	signoff sim signoff/hulver.toml lock_supply --corner tt -j 1 --out build/signoff/lock_supply

# the lock run with the finer step and tighter tolerance that the lock
# bench's own settings were checked against, outside CI
lock-reference: netlists layout
	signoff sim signoff/hulver.toml lock_reference --corner tt -j 1 --out build/signoff/lock_reference

# the loop model's lock over the vco's phase at release, vpre's offset and the
# spreads of Kvco, pump current and the passives at every corner, outside CI
start-phase: netlists model layout
	signoff sim signoff/hulver.toml start_phase --corner tt,slow,fast,fast_mos_slow_rc,slow_mos_fast_rc \
	  -j 2 --out build/signoff/start_phase
	tclsh scripts/model_records.tcl build/signoff/start_phase doc/start_phase.rst

# the band plan's margin at the mixed corners with the wiring outside the
# core 100 fF below and above its estimate, outside CI
tune-wiring: netlists layout
	signoff sim signoff/hulver.toml tune --corner fast_mos_slow_rc,slow_mos_fast_rc \
	  --at wire=0f,100f,200f -j 2 --out build/signoff/tune_wiring

# supply and temperature crossings of the locked corners, outside CI, as
# NAME:CORNER:SETTING with one --at for each setting
CROSSINGS := fast_1v08_85c:fast:vdd=1.08 \
             slow_1v32_85c:slow:vdd=1.32:temp=85 \
             fast_1v32_m20c:fast:temp=-20 \
             tt_1v08_m20c:tt:vdd=1.08:temp=-20 \
             tt_1v08_85c:tt:vdd=1.08:temp=85 \
             tt_1v32_m20c:tt:vdd=1.32:temp=-20 \
             tt_1v32_85c:tt:vdd=1.32:temp=85

# one run from a line of build/crossings/runs, logged with its command and
# exit code; a failed run never stops the others
CROSSING_RUN = log=build/crossings/$$0/$$1.log; shift; mkdir -p build/crossings/$$0; \
  echo "$$*" >$$log; "$$@" >>$$log 2>&1; echo "exit $$?" >>$$log

# The project's command benches run two decks at once, so they run one at a
# time and the deck benches two at a time, which keeps to two simulations.
.PHONY: crossings
crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ date -u '+%Y-%m-%d %H:%M UTC' | tr -d '\n'; echo " on the tree of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with uncommitted changes')"; } >build/crossings/started
	tclsh scripts/crossings.tcl runs signoff/hulver.toml build/crossings $(CROSSINGS) >build/crossings/runs
	sed -n 's/^command //p' build/crossings/runs | xargs -L 1 sh -c '$(CROSSING_RUN)'
	sed -n 's/^deck //p' build/crossings/runs | xargs -L 1 -P 2 sh -c '$(CROSSING_RUN)'
	tclsh scripts/crossings.tcl table signoff/hulver.toml build/crossings doc/crossings.rst $(CROSSINGS)

test: netlists model tcltest signoff

tcltest:
	tclsh tests/all.tcl

# the configurations run side by side, each into its own log, printed in turn
signoff: netlists model layout
	@mkdir -p build/logs; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/logs/signoff-$${entry#*:}.log; \
	done; exit $$status

clean:
	rm -rf build spec

# the drawn core's picture; make datasheet draws the plots of a CI run
plots: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/vco_core.gds doc/vco_core_layout.png

# doc/datasheet.rst and its plots from a finished CI run in a clean clone,
# whose own build/signoff holds the figures
datasheet:
	@test -n "$(RUN)" || { echo "usage: make datasheet RUN=/path/to/clone"; exit 1; }
	tclsh scripts/datasheet.tcl $(RUN)
