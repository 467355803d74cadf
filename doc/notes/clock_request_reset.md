# clock_request during reset

With clock_request = en & ~ready, the reset test in Icarus (rtl/wake_seq_reset_bench.sv on the RTL) reported 2016 unknown outputs, every one of them clock_request while rst_n was asserted and en still unknown.

Cause: rst_n clears ready, but en alone then sets clock_request, so an unknown en passes straight to the output.

Fix: clock_request = en & rst_n & ~ready, like bias_en and fc. The sequencer needs no clock while its registers are held clear, and clock_request still rises with en and falls with ready. The reset test then reads 0 unknown outputs on the RTL and on the routed netlist.
