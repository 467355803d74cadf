.include lna_stage.sp
.include lna_mirror.sp
.include lna_fastcharge.sp

.subckt lna_core rfin src rfout gate diode casc_bias casc fc fc_b vdd vss
xstage rfin gate diode src casc rfout vss lna_stage
xmirror diode casc vss lna_mirror
xfastcharge gate diode casc_bias casc fc fc_b vdd vss lna_fastcharge

* estimated wire loads, until the core is drawn and extracted
xwire_rfin rfin vss cparasitic c=40f
xwire_gate gate vss cparasitic c=25f
xwire_src src vss cparasitic c=30f
xwire_rfout rfout vss cparasitic c=40f
xwire_diode diode vss cparasitic c=10f
xwire_casc casc vss cparasitic c=15f
xwire_casc_bias casc_bias vss cparasitic c=5f
xwire_fc fc vss cparasitic c=5f
xwire_fc_b fc_b vss cparasitic c=5f
.ends lna_core
