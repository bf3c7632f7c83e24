# ----------------------------------------------------------------------------
# sequencer.mk               Kit-cell SPICE netlist of the sequencer
# ----------------------------------------------------------------------------

SEQUENCER_DIR     := build/sequencer
SEQUENCER_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_DONT    := -dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold \
                     -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2
SEQUENCER_PORTS   := clk rst_n pd seg0 seg1 seg2 seg3 fine att \
                     bias_en en0 en1 en2 en3 en4 fine_en att_en

.PHONY: sequencer
sequencer: $(SEQUENCER_DIR)/sequencer.spice

# synthesis
# abc hangs with a long TMPDIR, so it is set here.
$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv rtl/sequencer.mk
	mkdir -p $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/yosys.log -p " \
	  read_liberty -lib $(SEQUENCER_LIBERTY); \
	  read_slang rtl/sequencer.sv --top sequencer; \
	  synth -top sequencer -flatten; \
	  dfflibmap $(SEQUENCER_DONT) -liberty $(SEQUENCER_LIBERTY); \
	  abc $(SEQUENCER_DONT) -liberty $(SEQUENCER_LIBERTY); \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o $(SEQUENCER_DIR)/cells.txt stat -liberty $(SEQUENCER_LIBERTY); \
	  write_json $@"

# SPICE netlist
# The script needs only the standard library, so it runs before the venv exists.
# Decks instantiate the netlist by position, so its port order is checked
# against the order of the sequencer instance in the top cell.
$(SEQUENCER_DIR)/sequencer.spice: $(SEQUENCER_DIR)/sequencer.json scripts/sequencer_spice.py rtl/sequencer.mk
	python3 scripts/sequencer_spice.py --ports "$(SEQUENCER_PORTS)" $< $(SEQUENCER_CELLS) $@

# Icarus image of the RTL for ngspice's d_cosim
$(SEQUENCER_DIR)/sequencer_cosim.vvp: bench/sequencer_cosim.v rtl/sequencer.sv
	mkdir -p $(SEQUENCER_DIR)
	iverilog -g2012 -o $@ bench/sequencer_cosim.v rtl/sequencer.sv

sequencer: $(SEQUENCER_DIR)/sequencer_cosim.vvp
