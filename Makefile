# taffeta build and benches

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
# the README's commands run in a virtual environment made from requirements.txt
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
SPICE_OUT := $(BUILD)/spice
FLOW_OUT := $(BUILD)/flow
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell

ANALOG := bias array switches latchdrv rload
HANDWRITTEN := inreg decoder drivers domain
LEVELS := analog core converter taffeta

NETLISTS := $(ANALOG:%=$(SPICE_OUT)/%.spice) $(HANDWRITTEN:%=$(SPICE_OUT)/%.spice) \
	$(SPICE_OUT)/sequencer.spice $(LEVELS:%=$(SPICE_OUT)/%.spice)

STIMULI := $(BUILD)/stim/codes.spice $(BUILD)/stim/walk_top.spice $(BUILD)/stim/macrostep.spice
COSIM := $(BUILD)/cosim/sequencer.vvp
PINS := $(FLOW_OUT)/pins.txt

.PHONY: all netlists stimuli cosim pins venv test plots transfer step-plot spectrum unit-spread walk-tester crossings pintime seqbench behave signoff clean
all: netlists stimuli cosim pins

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

stimuli: $(STIMULI)

# the walk top is made from the levels and the block netlists, so it follows them
$(STIMULI) &: taffeta/benches.py taffeta/measure.py $(LEVELS:%=spice/%.spice) $(BUILD)/extracted/array.spice \
		$(SPICE_OUT)/switches.spice $(SPICE_OUT)/sequencer.spice $(FLOW_OUT)/sequencer/6_final.v
	python3 -m taffeta.benches $(BUILD)

cosim: $(COSIM)

test: venv
	$(PYTHON) -m pytest -q tests

# the datasheet's plots: static transfer with DNL and INL, the mid-scale step and the model's spectrum
transfer: all venv
	signoff sim signoff/taffeta.toml ramp --corner tt --samples 0
	$(PYTHON) -m taffeta.plots transfer $(BUILD)/signoff/taffeta.sim.ramp/spec/ramp/tt doc/transfer.png \
		"tt, nominal devices, bias, array, switches, rload and drivers extracted"

step-plot: all venv
	signoff sim signoff/taffeta.toml step --corner tt
	$(PYTHON) -m taffeta.plots step $(BUILD)/signoff/taffeta.sim.step/spec/step/tt doc/step.png \
		"tt, every analog block extracted, inreg and decoder as standard cells"

spectrum: all venv
	signoff sim signoff/taffeta.toml model --corner tt --samples 2
	$(PYTHON) -m taffeta.plots spectrum $(BUILD)/signoff/taffeta.sim.model/spec/model/tt_sample_1 doc/spectrum.png \
		"tt, sample 1"

plots: transfer step-plot spectrum

# one unit's current over 300 mismatch samples, at tt and slow
unit-spread: all venv
	for corner in tt slow; do \
		signoff sim signoff/taffeta.toml unit --corner $$corner --samples 300 >/dev/null && \
		echo "unit at $$corner:" && \
		$(PYTHON) -m taffeta.spread $(BUILD)/signoff/taffeta.sim.unit/spec/unit unit_na || exit 1; \
	done

# the walk read through a 100 Ohm tester source as well as the bench's 1 Ohm
walk-tester: all
	signoff sim signoff/taffeta.toml walk --corner tt --at tester_ohms=1,100

# each block's shortest bench at the crossings of the specification's ranges (sweeps/crossings.toml)
CROSSINGS := slow_cold_high,fast_hot_low,fast_res_high,slow_res_low

crossings: all
	signoff sim -j 4 sweeps/crossings.toml op fs refstep step seqreset --corner $(CROSSINGS)

# pin timing by bisection on transistors at the three sign-off corners (sweeps/pintime.toml)
pintime: all
	signoff sim -j 3 sweeps/pintime.toml pintime --corner tt,slow,fast

# the sequencer's cocotb bench on the RTL and the routed netlist
seqbench: cosim venv
	$(PYTHON) -m taffeta.seqbench --dir $(BUILD)/seqbench

# the behavioural model's cocotb bench, against the Python model and the sequencer's RTL
behave: venv
	$(PYTHON) -m taffeta.behave --dir $(BUILD)/behave

signoff: all
	signoff run signoff/analog.toml
	signoff run signoff/macro.toml
	signoff run signoff/taffeta.toml

# the routed sequencer's timing at slow and fast, reports in build/flow/sequencer/timing
.PHONY: seqflow
seqflow: $(FLOW_OUT)/sequencer/6_final.v
	python3 -m taffeta.seqflow


# layout: one Magic script a drawn block, and the pictures
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_OUT := $(BUILD)/layout
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout
all: layout
layout: $(LAYOUT_OUT)/array.gds

# Magic carries on after a script error, so each rule checks for every GDS it should write
$(LAYOUT_OUT)/array.gds: layout/array.tcl layout/common.tcl layout/placement.txt
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $(LAYOUT_OUT)/switches.gds $(LAYOUT_OUT)/steering.gds $@
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/array.tcl </dev/null >$(LAYOUT_OUT)/array.log 2>&1
	@for cell in switches steering array; do test -s $(LAYOUT_OUT)/$$cell.gds || { tail -5 $(LAYOUT_OUT)/array.log; exit 1; }; done

# the loads and VSWH segments, and the driver row under the switch pairs, whose x it reads from
# the switches cell. Magic writes rppd without EXTBlock (111/0), which layout/extblock.py adds.
layout: $(LAYOUT_OUT)/rload.gds $(LAYOUT_OUT)/drivers.gds

$(LAYOUT_OUT)/rload.gds: layout/rload.tcl layout/common.tcl layout/extblock.py
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $(LAYOUT_OUT)/rload_magic.gds $@
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/rload.tcl </dev/null >$(LAYOUT_OUT)/rload.log 2>&1
	@test -s $(LAYOUT_OUT)/rload_magic.gds || { tail -5 $(LAYOUT_OUT)/rload.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds_in=$(LAYOUT_OUT)/rload_magic.gds -rd gds_out=$@ >>$(LAYOUT_OUT)/rload.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT_OUT)/rload.log; exit 1; }

$(LAYOUT_OUT)/drivers.gds: layout/drivers.tcl layout/common.tcl $(LAYOUT_OUT)/array.gds
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/drivers.tcl </dev/null >$(LAYOUT_OUT)/drivers.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT_OUT)/drivers.log; exit 1; }

# the bias reads its sizes from its netlist, so a change to the schematic redraws it
layout: $(LAYOUT_OUT)/bias.gds

$(LAYOUT_OUT)/bias.gds: layout/bias.tcl layout/common.tcl $(SPICE_OUT)/bias.spice
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_OUT) BIAS_NETLIST=$(SPICE_OUT)/bias.spice $(MAGIC) layout/bias.tcl </dev/null >$(LAYOUT_OUT)/bias.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT_OUT)/bias.log; exit 1; }

# the switched-supply leaf, sized from its netlist, with the kit's cells read from the kit's GDS
layout: $(LAYOUT_OUT)/domain.gds

$(LAYOUT_OUT)/domain.gds: layout/domain.tcl layout/common.tcl $(SPICE_OUT)/domain.spice
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_OUT) DOMAIN_NETLIST=$(SPICE_OUT)/domain.spice $(MAGIC) layout/domain.tcl </dev/null >$(LAYOUT_OUT)/domain.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT_OUT)/domain.log; exit 1; }

# The macro: the drawn leaves and the two routed logic blocks, placed and joined by one Magic
# script that reads the blocks' pin table. Its LEF comes from the same run.
MACRO_FLOW := $(BUILD)/flow
MACRO_BLOCKS := register_decoder sequencer
MACRO_LEAVES := array drivers bias rload domain

.PHONY: macro
all: macro
macro: $(LAYOUT_OUT)/taffeta.gds $(SPICE_OUT)/taffeta_lvs.spice

$(LAYOUT_OUT)/taffeta.gds $(LAYOUT_OUT)/taffeta.lef &: layout/taffeta.tcl layout/common.tcl \
		$(MACRO_LEAVES:%=$(LAYOUT_OUT)/%.gds) $(MACRO_BLOCKS:%=$(MACRO_FLOW)/%/6_final.v) $(MACRO_FLOW)/pins.txt
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $(LAYOUT_OUT)/taffeta.gds $(LAYOUT_OUT)/taffeta.lef
	LAYOUT_OUT=$(LAYOUT_OUT) FLOW_OUT=$(MACRO_FLOW) $(MAGIC) layout/taffeta.tcl </dev/null >$(LAYOUT_OUT)/taffeta.log 2>&1
	@for view in gds lef; do test -s $(LAYOUT_OUT)/taffeta.$$view || { tail -5 $(LAYOUT_OUT)/taffeta.log; exit 1; }; done

# The macro's LVS netlist is the IP's without the estimated wire loads (cwire_*), which stand for
# wiring that the macro draws. Any other element outside a subcircuit instance would be ideal.
MACRO_NETLISTS := bias array switches rload drivers domain inreg decoder sequencer analog core converter taffeta

$(SPICE_OUT)/taffeta_lvs.spice: $(MACRO_NETLISTS:%=$(SPICE_OUT)/%.spice)
	grep -h -v -i '^cwire_' $^ >$@.tmp
	@if grep -i -E '^[^*.x+[:space:]]' $@.tmp; then echo "$@: elements other than instances"; rm -f $@.tmp; exit 1; fi
	mv $@.tmp $@

# LU.b read strictly: all N+ Activ within 20 um of a tie, in each block that draws any and the macro
LATCHUP_CELLS := bias drivers domain array switches taffeta

.PHONY: latchup
latchup: $(LAYOUT_OUT)/array.gds $(LAYOUT_OUT)/bias.gds $(LAYOUT_OUT)/drivers.gds $(LAYOUT_OUT)/domain.gds \
		$(LAYOUT_OUT)/taffeta.gds
	python3 -m taffeta.latchup $(foreach cell,$(LATCHUP_CELLS),$(LAYOUT_OUT)/$(cell).gds $(cell))

doc/macro.png: $(LAYOUT_OUT)/taffeta.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd cell=taffeta -rd png=$@ -rd size=1500x450

# The power bench probes the unit drains by the names that the extracted array gives them, the
# netlist that the sign-off simulates.
$(BUILD)/extracted/array.spice: $(LAYOUT_OUT)/array.gds $(SPICE_OUT)/array.spice signoff/analog.toml
	signoff extract signoff/analog.toml array >$(LAYOUT_OUT)/extract.log

doc/layout.png: $(LAYOUT_OUT)/array.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$(LAYOUT_OUT)/steering.gds -rd cell=steering -rd png=$@ -rd size=1800x360

DRAWN_BLOCKS := bias rload drivers domain
comma := ,
empty :=
space := $(empty) $(empty)

doc/blocks.png: $(DRAWN_BLOCKS:%=$(LAYOUT_OUT)/%.gds) layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$(subst $(space),$(comma),$(DRAWN_BLOCKS:%=$(LAYOUT_OUT)/%.gds)) \
		-rd cell=$(subst $(space),$(comma),$(DRAWN_BLOCKS)) -rd png=$@ -rd size=1000x430

# xschem needs its user folder in a fresh HOME, and bus brackets would clash with
# ngspice's vector indices in probes
$(SPICE_OUT)/%.spice: xschem/%.sch
	@mkdir -p $(SPICE_OUT) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set bus_replacement_char {__}' \
		-o $(SPICE_OUT) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subckt $* into $@"; rm -f $@; exit 1; }

# logic: the sequencer and the register block through the stock OpenROAD flow, each from an
# empty folder. Their final netlists are what every bench simulates.
FLOW_COMMON := flow/common.mk flow/pdn.tcl flow/pins.tcl flow/tracks.tcl flow/fastroute.tcl flow/fill.tcl \
	taffeta/seqflow.py
SEQUENCER_PORTS := VDDL VSS CLK RST_N TEST T0 T1 T2 T3 T4 T5 T6 T7 TSEL ONEHOT BUSY
KIT_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

$(FLOW_OUT)/sequencer/6_final.v: rtl/sequencer.sv flow/sequencer.mk flow/sequencer.sdc flow/keep_delay.tcl \
		flow/release_delay.tcl $(FLOW_COMMON)
	python3 -m taffeta.seqflow flow sequencer $(FLOW_OUT)/sequencer

# The register block's source is made from the hand netlists, so its cells are listed once.
$(FLOW_OUT)/register_decoder.sv: spice/inreg.spice spice/decoder.spice taffeta/flownet.py
	@mkdir -p $(FLOW_OUT)
	python3 -m taffeta.flownet source $(KIT_VERILOG) $(KIT_SPICE) spice/inreg.spice spice/decoder.spice $@

$(FLOW_OUT)/register_decoder/6_final.v: $(FLOW_OUT)/register_decoder.sv flow/register_decoder.mk \
		flow/register_decoder.sdc flow/hold_cells.tcl flow/release_cells.tcl $(FLOW_COMMON)
	python3 -m taffeta.seqflow flow register_decoder $(FLOW_OUT)/register_decoder

$(SPICE_OUT)/sequencer.spice: $(FLOW_OUT)/sequencer/6_final.v taffeta/flownet.py
	@mkdir -p $(SPICE_OUT)
	python3 -m taffeta.flownet sequencer $(KIT_SPICE) $< $@ --ports "$(SEQUENCER_PORTS)"

# fails if the flow added, removed or changed a cell of the register or decoder
$(SPICE_OUT)/inreg.spice $(SPICE_OUT)/decoder.spice &: $(FLOW_OUT)/register_decoder/6_final.v \
		spice/inreg.spice spice/decoder.spice taffeta/flownet.py
	@mkdir -p $(SPICE_OUT)
	python3 -m taffeta.flownet split $(KIT_VERILOG) $(KIT_SPICE) $< spice/inreg.spice spice/decoder.spice $(SPICE_OUT)

pins: $(PINS)

$(PINS): $(FLOW_OUT)/sequencer/6_final.v $(FLOW_OUT)/register_decoder/6_final.v flow/pins_report.tcl
	python3 -m taffeta.seqflow pins $@

# The walk runs the routed sequencer in Icarus through d_cosim, on a functional copy of the
# kit's cell Verilog (its specify blocks are not accepted by Icarus).
$(BUILD)/cosim/sg13g2_functional.v: synth/functional_cells.py $(KIT_VERILOG)
	@mkdir -p $(BUILD)/cosim
	python3 synth/functional_cells.py $(KIT_VERILOG) $@

$(COSIM): $(BUILD)/cosim/sg13g2_functional.v $(STDCELL)/verilog/sg13g2_udp.v $(FLOW_OUT)/sequencer/6_final.v
	iverilog -g2012 -o $@ $^

$(SPICE_OUT)/%.spice: spice/%.spice
	@mkdir -p $(SPICE_OUT)
	cp $< $@

# the driver row carries its cell, so that it stands as one leaf
$(SPICE_OUT)/drivers.spice: spice/drivers.spice $(SPICE_OUT)/latchdrv.spice
	cat $^ >$@

clean:
	rm -rf $(BUILD)


# The converter's transient decks, longest first, at twelve points drawn over the specification's
# ranges (sweeps/robustness.toml), then how each run ended. Runs outside CI. The walk, which the
# specification sets at typical only, and the ramp, the analog core alone without a clock, are
# left out.
ROBUSTNESS_BENCHES := codes,power,wake,step,fsstep,pd,seqreset,refstep
ROBUSTNESS_POINTS := P1,P2,P3,P4,P5,P6,P7,P8,P9,P10,P11,P12
ROBUSTNESS_JOBS := 4
ROBUSTNESS_RUNS := $(BUILD)/signoff/robustness.sim.$(subst $(comma),+,$(ROBUSTNESS_BENCHES))/spec

.PHONY: robustness
robustness: all
	-signoff sim -j $(ROBUSTNESS_JOBS) sweeps/robustness.toml $(subst $(comma), ,$(ROBUSTNESS_BENCHES)) \
		--corner $(ROBUSTNESS_POINTS)
	python3 -m taffeta.robustness $(ROBUSTNESS_RUNS) $(ROBUSTNESS_BENCHES) $(ROBUSTNESS_POINTS)


# The model's worst DNL and INL over 300 mismatch samples at each corner, their mean, sigma and
# mean + 3 sigma against the limits and the unit's spread, and the datasheet's histogram. Runs
# outside CI: 900 block simulations take about 45 minutes on three cores.
YIELD_CORNERS := tt,slow,fast
YIELD_SAMPLES := 300
YIELD_JOBS := 3
YIELD_RUNS := $(BUILD)/signoff/taffeta.sim.model/spec/model
# one unit's sigma(I)/I, 0.997 % at tt in make unit-spread
UNIT_SIGMA_PCT := 1.0

.PHONY: yield
yield: all venv
	signoff sim -j $(YIELD_JOBS) signoff/taffeta.toml model --corner $(YIELD_CORNERS) \
		--samples $(YIELD_SAMPLES) >$(BUILD)/yield_sim.log
	$(PYTHON) -m taffeta.yieldstats $(YIELD_RUNS) --corners $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) \
		--limits signoff/taffeta.limits.toml --unit-sigma-pct $(UNIT_SIGMA_PCT) --carries --plot doc/yield.png \
		--label "model, $(YIELD_SAMPLES) mismatch samples a corner (make yield, $$(date -u +%F), commit $$(git rev-parse --short HEAD))" \
		>$(BUILD)/yield.md; status=$$?; cat $(BUILD)/yield.md; exit $$status

# The views of a release, gathered in build/release. The plots are those that the datasheet shows.
# The behavioural model, the datasheet and its plots are committed rather than built, so the rule
# checks every view and stops on a missing one.
RELEASE := $(BUILD)/release
BEHAVIOURAL_MODEL := rtl/taffeta_model.sv
DATASHEET_PLOTS := $(addprefix doc/,$(sort $(shell grep -o '[A-Za-z0-9_-]*\.png' doc/datasheet.md)))
RELEASE_VIEWS := $(LAYOUT_OUT)/taffeta.gds $(LAYOUT_OUT)/taffeta.lef $(SPICE_OUT)/taffeta_lvs.spice \
	$(MACRO_BLOCKS:%=$(FLOW_OUT)/%/6_final.v) doc/datasheet.md $(DATASHEET_PLOTS)

.PHONY: release
release: macro
	@rm -rf $(RELEASE)
	@test -f $(BEHAVIOURAL_MODEL) || { echo "release: the behavioural model $(BEHAVIOURAL_MODEL) is missing"; exit 1; }
	@missing=0; for view in $(RELEASE_VIEWS); do \
		test -s $$view || { echo "release: $$view is missing or empty"; missing=1; }; \
	done; exit $$missing
	@mkdir -p $(RELEASE)/doc
	@cp $(LAYOUT_OUT)/taffeta.gds $(LAYOUT_OUT)/taffeta.lef $(SPICE_OUT)/taffeta_lvs.spice $(BEHAVIOURAL_MODEL) $(RELEASE)
	@for block in $(MACRO_BLOCKS); do cp $(FLOW_OUT)/$$block/6_final.v $(RELEASE)/$$block.v; done
	@cp doc/datasheet.md $(DATASHEET_PLOTS) $(RELEASE)/doc
	@cd $(RELEASE) && find . -type f | sed 's|^\./||' | sort
