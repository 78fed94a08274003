# Voust: 16-word by 16-bit radiation-hardened SRAM macro (SCCS-18T-EV), IHP SG13G2.
#   make            regenerate the level netlists and the macro decks from their generators
#   make march      the main job: the macro's march at typical (critical row and column as
#                   cells, every other cell as its load; one ngspice run)
#   make march-full the recorded longer run: the march on all 256 cells at typical
#   make test       pytest, then the whole sign-off (only SIGNOFF PASS is signed off;
#                   OPEN means everything that failed is on signoff/pending)
#   make pytest     the project's own tests alone
#   make signoff    the whole sign-off alone
#   make flow       the control logic through the stock OpenROAD flow, and its routed netlist
#   make plots      the datasheet's curves from the last sign-off run
#   make nodesets   rewrite the operating-point start values of the read, split and leak decks
#                   from their typical runs (after a change to the circuit; about 5 min)
PYTHON ?= python3
CONFIG := signoff/voust.toml

.PHONY: all layout flow plots netlists decks march march-full crossings test pytest signoff sim-% nodesets clean

all: netlists decks

netlists:
	$(PYTHON) tools/gen_levels.py

decks:
	$(PYTHON) benches/gen_march.py
	$(PYTHON) benches/gen_tile.py
	$(PYTHON) benches/gen_upset.py
	$(PYTHON) benches/gen_wordline.py

# the drawn cells and the tile, from layout/tile.tcl (output in build/layout, never committed)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl > build/layout/magic.log 2>&1 < /dev/null
	test -s build/layout/tile.mag

# the control logic through the stock OpenROAD flow, and its routed netlist as SPICE for the
# macro benches (flow output in build/flow; the netlist is cells/ctrl.spice, committed)
# (a stamp, so that CI's check of the generated files and its sign-off share one run)
FLOW_V := build/flow/results/ihp-sg13g2/voust_ctrl/base/6_final.v
FLOW_STAMP := build/flow/routed.stamp
flow: $(FLOW_STAMP)

$(FLOW_STAMP): rtl/voust_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.v flow/*.py) tools/gen_ctrl.py
	$(PYTHON) flow/run_flow.py build/flow
	$(PYTHON) tools/gen_ctrl.py $(FLOW_V) cells/ctrl.spice
	touch $@

march: all layout flow
	signoff sim $(CONFIG) march --corner tt

# the recorded longer run: the march on the whole 256-cell macro at typical (about an hour)
march-full: all layout flow
	mkdir -p runs
	signoff sim $(CONFIG) march_full --corner tt 2>&1 | tee runs/march_full_tt.txt
	grep -E '^(bits_checked|reset_q_errors|q_transitions_outside_reads|bit_errors|clk_to_q_ns) = ' \
	  build/signoff/voust.sim.march_full/spec/march_full/tt/run.log >> runs/march_full_tt.txt

# each block's shortest bench at the crossings of the ranges (outside CI; writes runs/crossings.md)
crossings: all layout flow
	$(PYTHON) tools/crossings.py

# one bench at one corner while designing: make sim-upset CORNER=fs_hot
CORNER ?= tt
sim-%: all layout flow
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Operating-point start values (.nodeset) of every node: the critical column's reset state from
# the read bench, the idle macro from the leak bench and the upset bench's periphery, at tt, 27 C. Start values only: a
# stale file slows the operating point, it cannot change what a bench computes.
SIMRUN = build/signoff/voust.sim
nodesets: all layout flow
	signoff sim $(CONFIG) read --corner tt --at temp=27
	$(PYTHON) tools/gen_nodeset.py $(SIMRUN).read/spec/read/tt_temp_27.0/run.log benches/critcol_nodeset.inc \
	  --vdd 1.2 --what "critcol (read and split benches): reset state, RST_N and CLK low, from the read bench at tt, 27 C"
	signoff sim $(CONFIG) leak --corner tt
	$(PYTHON) tools/gen_nodeset.py $(SIMRUN).leak/spec/leak/tt/run.log benches/voust_nodeset.inc \
	  --vdd 1.2 --what "voust (leak bench): idle state, CLK and CE low, RST_N high, from the leak bench at tt, 27 C"
	signoff sim $(CONFIG) upset --corner tt --at temp=27
	$(PYTHON) tools/gen_nodeset.py $(SIMRUN).upset/spec/upset/tt_temp_27.0/run.log benches/upset_nodeset.inc \
	  --vdd 1.2 --skip "^q_" --what "upset: CE and WE high, CLK low, from the upset bench at tt, 27 C"

plots:
	$(PYTHON) tools/plot_datasheet.py build/signoff/voust/spec doc/img

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on SIGNOFF PASS and SIGNOFF OPEN (all that failed is on signoff/pending),
# non-zero on FAIL or ERROR; only SIGNOFF PASS is signed off.
signoff: all layout flow
	signoff run $(CONFIG)
	signoff run signoff/tile.toml

test: all pytest signoff

clean:
	rm -rf build
