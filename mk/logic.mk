# Controller RTL, its d_cosim image and the self-checking bench

LOGIC_RTL   := rtl/dcoc_decoder.sv rtl/dcoc_controller.sv rtl/comparator_clock_gate.sv rtl/cahpga_logic.sv
LOGIC_BENCH := tests/logic/chain_standin.sv tests/logic/cahpga_logic_tb.sv
LOGIC_BUILD := build/logic

.PHONY: logic logic-bench

logic: $(LOGIC_BUILD)/cahpga_logic.vvp

logic-bench: $(LOGIC_BUILD)/cahpga_logic_tb.vvp
	vvp -n $<

$(LOGIC_BUILD)/cahpga_logic.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cahpga_logic -o $@ $(LOGIC_RTL)

$(LOGIC_BUILD)/cahpga_logic_tb.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cahpga_logic_tb -o $@ $(LOGIC_RTL) $(LOGIC_BENCH)
