# nascent-match build and test targets

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
PATTERN := tests/cases/pattern.txt
STIMULI := benches/pattern_stim_100mhz.spice benches/pattern_stim_200mhz.spice

.PHONY: all cells stimulus unit controller pattern pattern_fast pattern_file shuffled model crossings logic flow logic_signoff signoff pending test clean

all: cells

cells: $(NETLISTS)

# netlist each leaf cell as its own subcircuit
build/cells/%.spice: cells/%.sch xschemrc
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# drawn blocks: Magic scripts, and LVS schematics that hold the leaf cells
LEAVES := sl_driver write_driver wl_driver phase_driver array_footer periph_switch logic_switch
LAYOUTS := tcam_slice4 ml_stage $(filter $(LEAVES),$(basename $(notdir $(wildcard layout/*.tcl))))
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout array array_signoff slice blocks pictures curves rtl

# controller for the co-simulated pattern benches
rtl: build/rtl/tcam_ctrl_cosim.vvp

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
build/rtl/tcam_ctrl_cosim.vvp: rtl/tcam_ctrl_cosim.sv rtl/tcam_ctrl.sv rtl/tcam_seq.sv rtl/tcam_core.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^ -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v > build/rtl/iverilog.log 2>&1 \
	  || { cat build/rtl/iverilog.log; exit 1; }


layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

build/layout/tcam_slice4.spice: spice/tcam_slice4.spice build/cells/tcam_cell.spice
	@mkdir -p build/layout
	cat $^ > $@

build/layout/ml_stage.spice: spice/ml_stage.spice build/cells/ml_precharge.spice build/cells/ml_sense.spice
	@mkdir -p build/layout
	cat $^ > $@

# a drawn leaf is checked against its own xschem netlist
$(LEAVES:%=build/layout/%.spice): build/layout/%.spice: build/cells/%.spice
	@mkdir -p build/layout
	cp $< $@

# The drawn array places the drawn words and leaves; its LVS netlist is the
# hand-written array over every block's own netlist
ARRAY_LEVELS := spice/tcam_array.spice spice/tcam_word.spice spice/tcam_slice4.spice spice/ml_stage.spice
ARRAY_LEAVES := $(filter-out logic_switch,$(LEAVES))
ARRAY_LAYOUTS := $(filter-out logic_switch,$(LAYOUTS))
ARRAY_CELLS := tcam_cell ml_precharge ml_sense $(ARRAY_LEAVES)

build/layout/tcam_array.gds: layout/tcam_array.tcl layout/draw.tcl $(ARRAY_LAYOUTS:%=build/layout/%.gds)
	$(MAGIC) $< < /dev/null > build/layout/tcam_array.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/tcam_array.log"; exit 1; }

build/layout/tcam_array.spice: $(ARRAY_LEVELS) $(ARRAY_CELLS:%=build/cells/%.spice)
	cat $^ > $@

# the benches' array: the hand-written level with the drawn array's wire loads
build/array/tcam_array.spice: build/layout/tcam_array.gds build/layout/tcam_array.spice layout/array_wires.py \
		$(ARRAY_LAYOUTS:%=build/layout/%.spice)
	signoff extract signoff/tcam_array.toml tcam_array
	signoff extract signoff/slice.toml tcam_slice4 ml_stage
	@for leaf in $(ARRAY_LEAVES); do signoff extract signoff/$$leaf.toml $$leaf || exit 1; done
	python3 layout/array_wires.py --netlist $(ARRAY_LEVELS) --extracted build/extracted/tcam_array.spice \
	  --block $(ARRAY_LAYOUTS:%=build/extracted/%.spice) --out $@

array: cells layout build/array/tcam_array.spice

slice: cells layout
	signoff run signoff/slice.toml

# every drawn leaf block in its own configuration, then the drawn array
BLOCK_CONFIGS := $(LEAVES:%=signoff/%.toml)
blocks: cells layout
	@for config in $(BLOCK_CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

array_signoff: cells layout build/layout/tcam_array.gds build/layout/tcam_array.spice
	signoff run signoff/tcam_array.toml

# layout pictures in doc/
pictures: layout build/layout/tcam_array.gds
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/tcam_slice4.gds doc/tcam_slice4.png 1400
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/ml_stage.gds doc/ml_stage.png 900
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/tcam_array.gds doc/tcam_array.png 800

# datasheet curves from a finished signoff run of signoff/tcam.toml
RUN := build/signoff/tcam
curves:
	python3 doc/plots.py --values $(RUN)/spec/values.csv \
	  --ml-data $(RUN)/spec/ml_delay/ss_cold_temp_-40/ml_wave.dat \
	  --ml-label "ml_delay, ss_cold, -40 C, extracted word, bit 15 stored 1 and searched with 0" \
	  --pattern-data $(RUN)/spec/pattern/tt/pattern.dat \
	  --pattern-label "pattern, tt, 100 MHz: write 15 1010xx0110100101, then search 1010110110100101" \
	  --standby-label "pattern, tt, 100 MHz: entry into the 600-operation sleep and the wake"

# regenerate the committed pattern stimuli and the shuffled patterns
SHUFFLED := tests/cases/pattern_shuffled_1.txt tests/cases/pattern_shuffled_2.txt
stimulus:
	python3 benches/make_stimulus.py --period-ns 10 --pattern $(PATTERN) --out benches/pattern_stim_100mhz.spice
	python3 benches/make_stimulus.py --period-ns 5 --pattern $(PATTERN) --out benches/pattern_stim_200mhz.spice
	python3 benches/random_pattern.py --seed 1 --out tests/cases/pattern_shuffled_1.txt
	python3 benches/random_pattern.py --seed 2 --out tests/cases/pattern_shuffled_2.txt

# a pattern file of your own through the pattern bench: make pattern_file RULES=my_rules.txt CORNERS=tt,ss_cold
RULES ?= $(PATTERN)
CORNERS ?= tt
pattern_file: cells layout array rtl
	python3 benches/run_patterns.py --corners $(CORNERS) --jobs 2 $(RULES)

# the shuffled patterns at the slow and fast corners, outside CI, recorded in doc/pattern_runs.md
shuffled: cells layout array rtl
	python3 benches/run_patterns.py --corners ss_cold,ff_hot --jobs 4 --record doc/pattern_runs.md $(SHUFFLED)

unit:
	python3 -m pytest -q tests

# the controller testbench in Icarus, into build/controller
controller:
	sh rtl/run_bench.sh

# the main job: the pattern test at typical
pattern: cells layout array rtl
	signoff sim signoff/tcam.toml pattern --corner tt

pattern_fast: cells layout array rtl
	signoff sim signoff/tcam.toml pattern_fast --corner tt

# the match-line model against the drawn array at typical
model: cells layout array
	signoff sim signoff/tcam.toml model --corner tt

# run the short benches at the corner crossings, outside CI
crossings: cells layout
	python3 benches/crossings.py ml_delay ml_hold drivers

# tcam_seq and tcam_core through the OpenROAD flow, into build/flow, with the core derated
# for the droop of VDDL behind the extracted header
build/extracted/logic_switch.spice: build/layout/logic_switch.gds build/layout/logic_switch.spice
	signoff extract signoff/logic_switch.toml logic_switch

# and their routed netlists over the kit's cell subcircuits for the leakage bench
LOGIC_BLOCKS := tcam_seq tcam_core
logic: build/extracted/logic_switch.spice
	sh flow/run.sh
	@mkdir -p build/logic
	@for block in $(LOGIC_BLOCKS); do \
	  python3 layout/verilog_to_spice.py build/flow/$$block/results/ihp-sg13g2/$$block/base/6_final.v \
	    --top $$block --ports-from rtl/$$block.sv --out build/logic/$$block.spice || exit 1; \
	done

flow: logic

# the controller's standby current and VDDL's ramp behind the extracted header
logic_signoff: cells layout logic
	signoff run signoff/logic.toml

pending:
	@echo "Unmet and unbuilt items (signoff/pending):"
	@cat signoff/pending

signoff: cells layout array rtl logic
	signoff run signoff/tcam.toml

test: cells unit pending signoff slice blocks array_signoff logic_signoff

clean:
	rm -rf build
