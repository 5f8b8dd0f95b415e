# Wiltherm build and verification

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

CONFIG  := signoff/wiltherm.toml
LEAVES  := ptat_core comparator osc_ramp vth_ref
NETLIST := $(LEAVES:%=build/netlist/%.spice)
DRAWN   := ptat_core comparator osc_ramp vth_ref
GDS     := $(DRAWN:%=build/gds/%.gds)
MERGED  := $(DRAWN:%=build/merged/%.spice)
BENCH   ?= osc
CORNER  ?= tt

XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all setup netlist gds extracted vref-decks plots sheets layouts rtl flow sim demo test unit logic layout-rules signoff crossings mismatch reference limited clean

all: netlist gds extracted rtl vref-decks

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlist: $(NETLIST)

# xschem exits quietly without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { cat $@.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

gds: $(GDS)

# The kit's PCells register themselves from KLAYOUT_PATH. Their library writes
# /tmp/via_stack_code_pre.py as it loads, so two KLayout runs at once break each other (two planted
# faults' builds inside sign-off did): flock lets one run at a time on the machine.
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	flock /tmp/sg13g2-pcells.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd out=$@

extracted: $(MERGED)
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

# The netlist that the benches simulate: Magic's extraction through signoff, with the fingers
# of each drawn array merged back into one device as in the schematic (2.4 times faster)
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.toml
	signoff extract layout/extract.toml $*

build/merged/%.spice: build/extracted/%.spice tools/merge_parallel.py
	@mkdir -p $(@D)
	python3 tools/merge_parallel.py $< $@

# The linearity and sensitivity decks again with vth tied to vref, made from the decks that the
# specification's rows read so that both stay one source, with their 10 ns step cap. Against 2 ns the
# tied residual moved by 0.0008 C at tt and 0.0003 C at fast (design notes, CI time). Each rule fails
# unless its substitutions took place.
VREF_DECKS := build/benches/analog_vref.spice build/benches/linearity_vref.spice build/benches/sensitivity_vref.spice

vref-decks: $(VREF_DECKS)

build/benches/analog_vref.spice: benches/analog_only.spice
	@mkdir -p $(@D)
	sed -e '/^vth vth_source 0 0.35$$/d' -e '/^cth vth 0 2p$$/d' \
		-e 's/^rth vth_source vth 10k$$/vtie vref vth 0/' $< > $@
	@grep -q '^vtie vref vth 0$$' $@ && ! grep -q 'vth_source' $@ || { rm -f $@; exit 1; }

build/benches/%_vref.spice: benches/%.spice
	@mkdir -p $(@D)
	sed -e '1s/$$/, with vth tied to vref/' \
		-e 's|^\.include \(\$$ROOT/benches/\)\{0,1\}analog_only\.spice$$|.include $$ROOT/build/benches/analog_vref.spice|' $< > $@
	@grep -q '^\.include \$$ROOT/build/benches/analog_vref\.spice$$' $@ || { rm -f $@; exit 1; }

# Pictures of the drawn cells for the notes and the datasheet, committed with this rule
LAYOUT_PNG := $(DRAWN:%=doc/%.png)

layouts: $(LAYOUT_PNG)

$(LAYOUT_PNG): doc/%.png: build/gds/%.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

# The datasheet's curves from the runs of the last signoff run, committed with this rule
plots:
	python3 doc/plots.py build/signoff/wiltherm/spec doc

# Pictures of the leaf sheets for the datasheet, committed with this rule. xschem draws a PNG only
# in a window, so it runs in a virtual X server (Debian's xvfb).
SHEETS := $(LEAVES:%=doc/sheet_%.png)

sheets: $(SHEETS)

doc/sheet_%.png: xschem/%.sch xschem/%.sym xschemrc doc/sheet_png.tcl
	@mkdir -p $(HOME)/.xschem
	xvfb-run -a -s "-screen 0 1920x1200x24" xschem --rcfile xschemrc -q \
		--tcl 'set dark_colorscheme 0; set sheet_png $@' --script doc/sheet_png.tcl $<
	python3 -c "import sys; from PIL import Image; Image.open(sys.argv[1]).quantize(32).save(sys.argv[1], optimize=True)" $@

rtl: build/rtl/wiltherm_ctrl_cosim.vvp

build/rtl/wiltherm_ctrl_cosim.vvp: rtl/wiltherm_ctrl.sv tb/wiltherm_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/wiltherm_ctrl_cosim.sv rtl/wiltherm_ctrl.sv

# The controller through OpenROAD-flow-scripts in build/flow, as the flow bench runs it
FLOW_GDS := build/flow/results/ihp-sg13g2/wiltherm_ctrl/base/6_final.gds

flow:
	sh flow/run.sh

$(FLOW_GDS): rtl/wiltherm_ctrl.sv $(wildcard flow/*)
	sh flow/run.sh

# Picture of the routed controller for the docs, committed with this rule
doc/wiltherm_ctrl.png: $(FLOW_GDS) doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ngspice 45 has stopped the whole-circuit decks inside signoff at times that moved with every change
# of the netlists (design notes, Simulation stops), so the demo runs the quick deck with the stand-in
# runner and its wrapper instead, and fails when the run stops
demo: setup all build/limited/psp103_limit.osdi
	@echo "The demo runs the quick conversion at tt outside sign-off, with the Newton-limiting wrapper around the"
	@echo "kit's PSP103, because ngspice 45 has stopped the whole-circuit decks inside signoff at times that moved"
	@echo "with every change of the netlists. The run takes 10 to 20 minutes of one core."
	python3 benches/limited.py quick tt build/demo

unit: setup layout-rules
	python3 -m pytest -q tests

# LU.b and the wide-line spaces, measured by the project's own script on every drawn cell
layout-rules: $(GDS)
	for gds in $(GDS); do python3 tools/layout_rules.py $$gds || exit 1; done

# The controller's testbench and reset test outside signoff, as its logic bench runs them
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic python3 benches/logic.py > build/logic/figures.txt
	@cat build/logic/figures.txt
	@grep -qx "failures = 0" build/logic/figures.txt
	@grep -qx "unknown_outputs = 0" build/logic/figures.txt

signoff: all
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

test: all unit
	@echo "--- signoff/pending"
	@cat signoff/pending
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

# OUTSIDE CI
# Each block's short benches at the crossings of the ranges, all four corners side by side
CROSSING_BENCHES := startup loop brownout osc supply

crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench > build/crossings/$$bench.log 2>&1 || exit 1; \
	done
	cat build/crossings/*.log

# Fixed-seed mismatch samples of the blocks: 30 at tt, 8 at slow and fast
MISMATCH_BENCHES := loop comparator trim

mismatch: all
	@mkdir -p build/mismatch
	for bench in $(MISMATCH_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 30 > build/mismatch/$$bench.tt.log 2>&1 || exit 1; \
		for corner in slow fast; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 8 > build/mismatch/$$bench.$$corner.log 2>&1 || exit 1; \
		done; \
	done

# Linearity on a 5 C grid at fast, against which the bench's own grid is checked (design notes).
# The decks are the linearity bench with its grid replaced, in three parts run side by side, and
# with a 1 ns step cap: with the bench's cap, then 2 ns, the point at -25 C stopped (design notes,
# Integration order).
REFERENCE_PARTS := 0:0:-40:0 1:9:5:45 2:18:50:85

reference: all
	@mkdir -p build/reference
	for part in $(REFERENCE_PARTS); do \
		set -- $$(echo $$part | tr : ' '); \
		sed -e "s/^set celsius_list = .*/set celsius_list = ( $$(seq -s ' ' $$3 5 $$4) )/" \
			-e "s/^let index = 0$$/let index = $$2/" \
			-e 's/^  tran 10n $$&tstop 0 10n$$/  tran 10n $$\&tstop 0 1n/' benches/linearity.spice > build/reference/linearity_5c_$$1.spice; \
		grep -q 'tstop 0 1n$$' build/reference/linearity_5c_$$1.spice || exit 1; \
	done
	signoff sim benches/reference.toml linearity_5c_0 linearity_5c_1 linearity_5c_2 --corner fast -j 3 --out build/reference/runs
	cat build/reference/runs/spec/linearity_5c_*/fast/run.log > build/reference/run.log
	SIGNOFF_DIR=build/reference python3 benches/linearity.py

# Stand-in runs of the whole-circuit decks that ngspice 45 stopped inside sign-off in earlier runs
# (design notes, Simulation stops): the same decks at the same corners, outside signoff, with the
# Newton-limiting wrapper around the kit's PSP103 (tools/psp103_limit.c). Their figures are quoted
# as coming from here.
LIMITED_RUNS := conversion:tt quick:fast

build/limited/psp103_limit.osdi: tools/psp103_limit.c
	@mkdir -p $(@D)
	gcc -O2 -Wall -Wextra -Werror -shared -fPIC -o $@ $< -ldl -lm

limited: all build/limited/psp103_limit.osdi
	for run in $(LIMITED_RUNS); do \
		bench=$${run%:*}; corner=$${run#*:}; \
		python3 benches/limited.py $$bench $$corner build/limited/$$bench.$$corner \
			> build/limited/$$bench.$$corner.log 2>&1 & \
	done; wait
	cat build/limited/*.log
	@! grep -l "stopped\|Error\|Traceback" build/limited/*.log

clean:
	rm -rf build
