# Flow with the latch clock gate

With sg13g2_lgcp_1 in the clock path, clock tree synthesis inserted a dummy-load inverter (clkload0), and the final report's worst-path image then stopped with GUI-0111 and left `make flow` hanging. The kit's KLayout DRC, run with its default of eight threads, also crashed once, and flow/run.py reported the failure.

Cause: the stock flow's dummy-load insertion, and the DRC deck's thread count, which it takes from its density threshold option.

Fix: flow/config.mk passes -dont_use_dummy_load to clock tree synthesis, and flow/run.py runs the DRC deck on one thread. The flow then ends with 0 violations and no negative setup or hold slack at either corner; the README gives the figures of the last run.
