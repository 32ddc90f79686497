# ----------------------------------------------------------------------
# Makefile                 Logic benches, co-simulation image, gate netlist
# ----------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
CELL_ROOT  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BUILD      := ../build/logic
TOP        := equalizer_control

CELL_V     := $(BUILD)/sg13g2_lgcp_1.v $(BUILD)/sg13g2_or2_1.v $(CELL_ROOT)/verilog/sg13g2_udp.v
CELL_LIB   := $(CELL_ROOT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(CELL_ROOT)/spice/sg13g2_stdcell.spice

IVERILOG   := iverilog -g2012 -gno-specify
VVP        := vvp -n

# ----------------------------------------------------------------------
# Port order of the gate netlist, buses most significant bit first
# ----------------------------------------------------------------------

bits = $(foreach b,$(2),$(1)_$(b))
code = $(call bits,$(1),5 4 3 2 1 0)
PORTS      := clk rst_n pd cmp \
         $(foreach t,0 1 2 3 4,$(call code,tap_code$(t))) \
         cal_start $(call bits,cal_tap,2 1 0) $(call bits,cal_state,3 2 1 0) \
         $(foreach t,0 1 2 3 4,$(call code,tap_dac$(t))) \
         $(call code,trim_dac) cmp_swap cmp_clk pd_analog ready \
         $(call code,trim_code) cal_busy \
         $(call bits,cal_result,15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0) \
         $(call code,test_dac) VDD VSS

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

.PHONY: all test routed clean

all: $(BUILD)/$(TOP)_tb.vvp $(BUILD)/reset_tb.vvp $(BUILD)/$(TOP).vvp $(BUILD)/$(TOP).spice

test: $(BUILD)/$(TOP)_tb.vvp $(BUILD)/reset_tb.vvp
	$(VVP) $(BUILD)/$(TOP)_tb.vvp | tee $(BUILD)/$(TOP)_tb.log | grep -v "^offset"
	$(VVP) $(BUILD)/reset_tb.vvp | tee $(BUILD)/reset_tb.log

$(BUILD):
	mkdir -p $@

# Only the clock path's cells are taken from the kit's cell models,
# because the others carry ifnone paths that Icarus reports on every build.
$(BUILD)/sg13g2_%.v: $(CELL_ROOT)/verilog/sg13g2_stdcell.v | $(BUILD)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_$* /,/^endmodule/p' $<; } > $@

$(BUILD)/$(TOP)_tb.vvp: $(TOP).sv $(TOP)_tb.sv $(CELL_V)
	$(IVERILOG) -s $(TOP)_tb -o $@ $^

$(BUILD)/reset_tb.vvp: $(TOP).sv reset_tb.sv $(CELL_V)
	$(IVERILOG) -s reset_tb -o $@ $^

# Image for ngspice d_cosim (simulation="ivlng")
$(BUILD)/$(TOP).vvp: $(TOP).sv $(CELL_V)
	$(IVERILOG) -s $(TOP) -o $@ $^

# ----------------------------------------------------------------------
# Synthesis onto the kit's cells
# ----------------------------------------------------------------------

# Outputs that share a net (the sign extension of cal_result) get a buffer
# each, because write_spice would join them by 0 V sources, which the
# netlist below keeps out.
$(BUILD)/$(TOP)_gates.v: $(TOP).sv | $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p " \
	    read_liberty -lib $(CELL_LIB); \
	    read_slang $< --top $(TOP); \
	    hierarchy -check -top $(TOP); \
	    synth -top $(TOP) -flatten; \
	    dfflibmap -liberty $(CELL_LIB); \
	    abc -liberty $(CELL_LIB); \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    opt_clean -purge; \
	    insbuf -buf sg13g2_buf_1 A X; \
	    tee -o $(BUILD)/$(TOP)_area.txt stat -liberty $(CELL_LIB); \
	    write_verilog -noattr $@"

# write_spice takes port order from modules it knows, so the cells are
# declared as blackboxes in the order of the kit's SPICE subcircuits,
# whose supplies (VDD VSS) always come last and are appended here.
$(BUILD)/cells_blackbox.v: $(CELL_SPICE) | $(BUILD)
	awk 'tolower($$1) == ".subckt" { \
	    n = NF - 2; printf "(* blackbox *)\nmodule %s(", $$2; \
	    for (i = 3; i <= n; i++) printf "%s%s", $$i, (i < n ? ", " : ""); \
	    printf ");\n"; \
	    for (i = 3; i <= n; i++) printf "    inout %s;\n", $$i; \
	    print "endmodule" }' $< > $@

# $(call spice,TITLE,FLAT): the subcircuit of a flat write_spice netlist,
# its ports in the order above and VDD VSS added to every cell
define spice
{ echo "* $(TOP) $(1) on sg13g2_stdcell"; \
  echo ".subckt $(TOP) $(PORTS)"; \
  sed -n -e 's/\.\([0-9][0-9]*\)/_\1/g' \
         -e 's/^\(X.*\) \(sg13g2_[a-z0-9_]*\)$$/\1 VDD VSS \2/p' \
         -e '/^V[0-9]* [^ ]* [^ ]* DC 0$$/p' $(2); \
  echo ".ends $(TOP)"; }
endef

$(BUILD)/$(TOP).spice: $(BUILD)/cells_blackbox.v $(BUILD)/$(TOP)_gates.v
	yosys -q -p "read_verilog $^; hierarchy -top $(TOP); \
	    write_spice -big_endian -neg VSS -pos VDD -top $(TOP) $(BUILD)/$(TOP)_flat.spice"
	@awk 'NF && $$1 !~ /^[X*]/ { print FILENAME ": not a cell: " $$0; bad = 1 } END { exit bad }' \
	    $(BUILD)/$(TOP)_flat.spice
	$(call spice,gate netlist,$(BUILD)/$(TOP)_flat.spice) > $@

# ----------------------------------------------------------------------
# The routed block, from the flow's final netlist (make flow)
# ----------------------------------------------------------------------

# Outputs that the layout joins by a wire come out of write_spice as 0 V
# sources, which are kept. Fill cells carry no transistors and are not
# in the final netlist.
FLOW_V := ../build/flow/results/ihp-sg13g2/$(TOP)/base/6_final.v

routed: $(BUILD)/$(TOP)_routed.spice

$(BUILD)/$(TOP)_routed.spice: $(BUILD)/cells_blackbox.v $(FLOW_V)
	yosys -q -p "read_verilog $^; hierarchy -top $(TOP); \
	    write_spice -big_endian -neg VSS -pos VDD -top $(TOP) $(BUILD)/$(TOP)_routed_flat.spice"
	@awk 'NF && $$1 !~ /^[X*]/ && !($$1 ~ /^V/ && NF == 5 && $$4 == "DC" && $$5 == "0") { \
	    print FILENAME ": not a cell or a joint: " $$0; bad = 1 } END { exit bad }' \
	    $(BUILD)/$(TOP)_routed_flat.spice
	$(call spice,routed block,$(BUILD)/$(TOP)_routed_flat.spice) > $@

clean:
	rm -rf $(BUILD)
