# Rule script in the core configuration

The first run of `signoff run signoff/lna_core.toml` refused the figures of the project's own rule script, because its command read the layout and never $SIGNOFF_NETLIST, so signoff could not tell that the figures were this circuit's.

Fix: layout/rules.py takes `--netlist $SIGNOFF_NETLIST` and fails unless that netlist defines a subcircuit of the cell that it measures in the GDS. The check is tested with a netlist of another cell and a missing one.
