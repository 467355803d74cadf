# Headroom probes on the extracted core

The headroom bench on the extracted core (`signoff sim signoff/simmer_wake.toml headroom`, all five corners) stopped with "The operating point could not be simulated successfully" and a singular matrix at xdut.xcore.xmirror.replica. On the schematic it ran.

Cause: the bench's probe sources named the inner nets of lna_stage and lna_mirror (xdut.xcore.xstage.mid, xdut.xcore.xmirror.replica). The extracted core is flat, so those nets are xstage_mid and xmirror_replica there, and the probe sources made new floating nodes of the old names.

Fix: mid and replica are ports of lna_stage and lna_mirror and nets of lna_core itself, so they have the same name, xdut.xcore.mid and xdut.xcore.replica, in both netlists. M4's probe copy also took M4's 6 um finger.
