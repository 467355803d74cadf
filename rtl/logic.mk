LOGIC_BUILD := build/logic
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_PYTHON ?= python3

.PHONY: logic
logic: $(LOGIC_BUILD)/wake_seq_pair.vvp $(LOGIC_BUILD)/wake_seq_gates.sp

# icarus image for d_cosim, two sequencers for the wake bench
# The kit's cell models draw one "sorry" per edge path with ifnone, which
# Icarus ignores, so those lines are dropped from the log shown.
$(LOGIC_BUILD)/wake_seq_pair.vvp: rtl/wake_seq_pair_cosim.sv rtl/wake_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s wake_seq_pair_cosim -o $@ rtl/wake_seq_pair_cosim.sv rtl/wake_seq.sv \
		-l $(LOGIC_STDCELL)/verilog/sg13g2_udp.v -l $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v \
		2> $@.log || { cat $@.log; rm -f $@; exit 1; }
	grep -v 'sorry: ifnone' $@.log || true

# gate netlist on the kit cells
# abc stalls when TMPDIR is long, so Yosys gets /tmp.
$(LOGIC_BUILD)/wake_seq_gates.v: rtl/wake_seq_gates.tcl rtl/wake_seq.sv
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/wake_seq_gates.log -c rtl/wake_seq_gates.tcl

$(LOGIC_BUILD)/wake_seq_gates.sp: rtl/gates_to_spice.py $(LOGIC_BUILD)/wake_seq_gates.v
	$(LOGIC_PYTHON) rtl/gates_to_spice.py $(LOGIC_BUILD)/wake_seq_gates.v \
		$(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice $@ --subckt wake_seq_gates
