LOGIC_BUILD := build/logic
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_PYTHON ?= python3

.PHONY: logic
logic: $(LOGIC_BUILD)/wake_seq.vvp $(LOGIC_BUILD)/wake_seq_gates.sp

# icarus image for d_cosim
# the kit's cell models draw one "sorry" per ifnone edge path, which Icarus
# ignores, so those lines are dropped from the log shown.
$(LOGIC_BUILD)/wake_seq.vvp: rtl/wake_seq_cosim.sv rtl/wake_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_seq_cosim -o $@ rtl/wake_seq_cosim.sv rtl/wake_seq.sv \
		-l $(LOGIC_STDCELL)/verilog/sg13g2_udp.v -l $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v \
		2> $@.log || { cat $@.log; rm -f $@; exit 1; }
	grep -v 'sorry: ifnone' $@.log || true

# stock place and route
# abc stalls when TMPDIR is long, so flow/run.py gives the flow /tmp.
LOGIC_FLOW := build/flow

.PHONY: flow
flow: $(LOGIC_FLOW)/wake_seq_final.v

$(LOGIC_FLOW)/wake_seq_final.v: flow/run.py flow/config.mk flow/wake_seq.sdc rtl/wake_seq.sv
	$(LOGIC_PYTHON) flow/run.py $(LOGIC_FLOW)

# routed gates in SPICE
$(LOGIC_BUILD)/wake_seq_gates.sp: rtl/gates_to_spice.py $(LOGIC_FLOW)/wake_seq_final.v
	mkdir -p $(@D)
	$(LOGIC_PYTHON) rtl/gates_to_spice.py $(LOGIC_FLOW)/wake_seq_final.v \
		$(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice $@ --subckt wake_seq_gates \
		--ports "clk en rst_n ref_ok ref_high fc_cycles bias_en fc ready clock_request"

# sequencer bench and reset test
.PHONY: logic-bench
logic-bench: $(LOGIC_FLOW)/wake_seq_final.v
	$(LOGIC_PYTHON) rtl/logic_bench.py --netlist $(LOGIC_FLOW)/wake_seq_final.v --out $(LOGIC_BUILD)/bench
