.include lna_stage.sp
.include lna_mirror.sp
.include lna_fastcharge.sp

.subckt lna_core rfin src rfout gate diode casc_bias casc fc fc_b vdd vss
xstage rfin gate diode src casc rfout mid vss lna_stage
xmirror diode casc replica vss lna_mirror
xfastcharge gate diode casc_bias casc fc fc_b vdd vss lna_fastcharge
.ends lna_core
