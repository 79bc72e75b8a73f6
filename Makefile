PYTHON ?= python3
STDCELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BUILD = build
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all one-conversion convert check tools tests rtl-test sequencer netlist-check signoff switches cosim-repeat crossed clean layout

# MAIN JOB: one conversion on the whole macro at the typical corner
# signoff prints the figures only at the end, so progress.py follows the ngspice log meanwhile and
# stops when the done file appears.
all: one-conversion

one-conversion: sequencer
	@rm -rf $(BUILD)/one-conversion $(BUILD)/one-conversion.done
	@$(PYTHON) benches/progress.py $(BUILD)/one-conversion 'conversion*.log' $(BUILD)/one-conversion.done & \
	echo "signoff sim signoff/nowtel.toml one_conversion --corner typical --out $(BUILD)/one-conversion"; \
	signoff sim signoff/nowtel.toml one_conversion --corner typical --out $(BUILD)/one-conversion \
	  > $(BUILD)/one-conversion.log 2>&1; \
	status=$$?; touch $(BUILD)/one-conversion.done; wait $$!; shown=$$?; \
	cat $(BUILD)/one-conversion.log; test $$status = 0 && test $$shown = 0

convert: sequencer
	signoff sim signoff/nowtel.toml convert --corner typical

# TESTS AND SIGN-OFF
check: tools sequencer tests signoff

tools:
	sh flow/install.sh

tests: rtl-test netlist-check
	$(PYTHON) -m pytest -q tests

rtl-test: $(BUILD)/tb/nowtel_sequencer_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/nowtel_sequencer_tb.log
	grep -q "^[0-9]* passed, 0 failed" $(BUILD)/tb/nowtel_sequencer_tb.log

$(BUILD)/tb/nowtel_sequencer_tb.vvp: rtl/nowtel_sequencer.sv tb/nowtel_sequencer_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# SEQUENCER: d_cosim library and gate netlist
# Verilator's model runs inside ngspice's own thread; Icarus's bridge thread hung in CI runs.
# vlnggen names the library after the first .v file and leaves its objects in the current folder.
COSIM_SOURCES = benches/nowtel_sequencer_cosim.vlt benches/nowtel_sequencer_cosim.v rtl/nowtel_sequencer.sv
sequencer: layout $(BUILD)/sequencer/nowtel_sequencer_cosim.so $(BUILD)/sequencer/nowtel_sequencer_gates.sp

$(BUILD)/sequencer/nowtel_sequencer_cosim.so: $(COSIM_SOURCES)
	rm -rf $(BUILD)/sequencer/verilator && mkdir -p $(BUILD)/sequencer/verilator
	cd $(BUILD)/sequencer/verilator && ngspice vlnggen $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	test -f $(BUILD)/sequencer/verilator/nowtel_sequencer_cosim.so || { tail -20 $(BUILD)/sequencer/verilator/vlnggen.log; exit 1; }
	cp $(BUILD)/sequencer/verilator/nowtel_sequencer_cosim.so $@

$(BUILD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib:
	mkdir -p $(@D)
	cp $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

$(BUILD)/sequencer/nowtel_sequencer.json: rtl/nowtel_sequencer.sv flow/synth_sequencer.ys $(BUILD)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	yosys -q -l $(BUILD)/sequencer/synth.log -s flow/synth_sequencer.ys

$(BUILD)/sequencer/nowtel_sequencer_gates.sp: $(BUILD)/sequencer/nowtel_sequencer.json flow/netlist.py
	$(PYTHON) flow/netlist.py $< $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# The committed gate netlist must be the one that the RTL gives now.
netlist-check: $(BUILD)/sequencer/nowtel_sequencer_gates.sp
	diff -u spice/nowtel_sequencer_gates.sp $<

netlist: $(BUILD)/sequencer/nowtel_sequencer_gates.sp
	cp $< spice/nowtel_sequencer_gates.sp

# Every configuration in signoff/ but the locked limits, which nowtel.toml includes.
# Every run of every corner and sample starts at once and the cores are shared by time. With one
# worker a core, the long single runs (powerdown, active) started last, behind the command benches,
# and set the wall time on their own. Each bench's minutes in signoff/nowtel.toml allow for the
# shared cores, since signoff's time limit counts wall time. The drawn cells' configurations, a few
# minutes of CPU together, run beside nowtel.toml instead of after it; each keeps its own log, which
# is printed whole, and its exit status. The last lines repeat each verdict and every failed item
# that is not pending, so that the tail of a CI log says what failed.
SIGNOFF_JOBS = 96
MACRO_CONFIG = signoff/nowtel.toml
CELL_CONFIGS = $(filter-out %.limits.toml $(MACRO_CONFIG),$(wildcard signoff/*.toml))
signoff: sequencer
	rm -rf $(BUILD)/signoff-cells && mkdir -p $(BUILD)/signoff-cells
	status=0; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run -j 4 $$config > $(BUILD)/signoff-cells/$$name.log 2>&1; \
	    echo $$? > $(BUILD)/signoff-cells/$$name.rc; } & \
	done; \
	{ signoff run -j $(SIGNOFF_JOBS) $(MACRO_CONFIG); echo $$? > $(BUILD)/signoff-cells/macro.rc; } 2>&1 \
	  | tee $(BUILD)/signoff-cells/macro.log; \
	test "$$(cat $(BUILD)/signoff-cells/macro.rc 2>/dev/null)" = 0 || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "--- $$config"; cat $(BUILD)/signoff-cells/$$name.log; \
	  test "$$(cat $(BUILD)/signoff-cells/$$name.rc 2>/dev/null)" = 0 || { echo "$$config: exit status $$(cat $(BUILD)/signoff-cells/$$name.rc 2>/dev/null || echo missing)"; status=1; }; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- verdicts, and every failed item that signoff/pending does not hold"; \
	for name in macro $(notdir $(basename $(CELL_CONFIGS))); do \
	  echo "$$name: exit status $$(cat $(BUILD)/signoff-cells/$$name.rc 2>/dev/null || echo missing)"; \
	  grep -E "^(FAIL|ERROR)|^SIGNOFF|^ +fail " $(BUILD)/signoff-cells/$$name.log | grep -v "\[open:" | cut -c1-300; \
	done; \
	exit $$status

# LAYOUT: the drawn MDAC cells
layout: $(BUILD)/layout/drawn

# The caparray and bootswitch layouts take their switches from the schematics.
$(BUILD)/layout/drawn: layout/mdac.py spice/nowtel_caparray.sp spice/nowtel_bootswitch.sp
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout LAYOUT_DIR=$(@D) klayout -zz -r layout/mdac.py
	touch $@

# RECORDS
switches:
	$(PYTHON) benches/switches.py

cosim-repeat: sequencer
	$(PYTHON) benches/cosim_repeat.py

crossed: sequencer
	$(PYTHON) benches/crossed.py

clean:
	rm -rf $(BUILD)
