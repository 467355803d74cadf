# LVS refuses the estimated wire loads

`signoff run signoff/lna_core.toml` fails LVS with "the schematic holds ideal elements, which can't be drawn: xstage/xwire_mid, xmirror/xwire_replica, xwire_rfin, xwire_gate, xwire_src and 6 more", while DRC, extraction and core_s21 pass.

Cause: blocks/lna_core.sp, lna_stage.sp and lna_mirror.sp still hold the cparasitic wire loads that stood in for the layout, and a drawn cell must match a schematic of devices only.

Fix: the wire-load instances leave the three block files, since the extracted netlist now carries the wiring. With copies of the block files that lack only those lines (build/layout/check), the whole run ends in SIGNOFF PASS.
