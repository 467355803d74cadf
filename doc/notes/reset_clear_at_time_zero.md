# Reset with ref_ok low from time zero

The reset test in Icarus (rtl/wake_seq_reset_bench.sv) held ref_ok, ref_high and en low from time zero by their declarations, ran the clock from time zero and asserted rst_n by an edge at 11 ns. On the RTL of commit e965a2c it read 10 unknown outputs, against the logic_reset row's 0: ready through the reset and after it, and fc and clock_request from en until the first gated clock edge, for en at 0 from time zero and for en unknown until 1 ns. The routed netlist read 0.

Cause: count, released and ready clear on the fall of reference_clear_n, which is en, rst_n and ref_ok. With ref_ok at 0 from time zero, a continuous assignment gave reference_clear_n its one edge at time zero, before Icarus had the flip-flops' processes waiting for it, and an edge of rst_n or en then left it at 0. The kit's flip-flops clear on the level, so the gate netlist was not affected. The test's other starts leave every input unknown until 1 ns, so the clear always fell after the processes waited.

Fix: clear_n and reference_clear_n are written as always_comb, which runs once at time zero after every initial and always procedure has started (IEEE Standard for SystemVerilog, section 9.2.2.2). Written as net declaration assignments they read the same 10 unknowns. The reset test then reads 0 unknown outputs on the RTL and on the routed netlist, and the sequencer's self-checking bench 0 failures on both.

The logic is unchanged, but synthesis maps it to other cells: 224 cells and 3155 um² against 242 and 3291 um², with an a221oi_1 and an a22oi_1 that the supply bench's cell list now names. The placer buffers the reference clear, so the worst setup slack at the slow corner, on the follower path from en through the clear of released to fc, is 0.113 ns against 0.455 ns, and the worst hold slack 0.117 ns against 0.120 ns (routed layout, `signoff sim signoff/simmer_wake.toml logic flow --corner tt`, and the same in the CI run of commit 01c5639).

The supply bench at ff_hot and 85 C, on the routed netlist of the fixed RTL, reads idd_off 1.899 uA and the reference-on excess 1.920 uA, against 1.975 and 1.996 uA in the CI run of commit a91903c (lna_core extracted, `signoff sim signoff/simmer_wake.toml supply --corner ff_hot`, and the same in the CI run of commit 01c5639).
