simmer_wake headroom, margin of Vds over Vdsat at the operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../blocks/simmer_wake.sp
.include fixture.inc
.param vdd=1.2

* amplifier biased on
xdut rfin src rfout iref bias_en bias_en 0 ref_ok ref_high vdd 0 simmer_wake
xboard port1 rfin src rfout vdd board
xreference reference iref vdd reference_mirror
venable bias_en 0 {vdd}
ireference reference 0 {iref_value}
rport1 port1 0 50

* one-finger Vdsat probes
* device probes don't survive extraction, so each core device's Vdsat is read from a
* one-finger copy on the core's nodes, since it does not depend on the finger count
* mid and replica are nets of lna_core itself, so they keep their names when extracted
ecopy_gate copy_gate 0 xdut.gate 0 1
ecopy_src copy_src 0 src 0 1
ecopy_mid copy_mid 0 xdut.xcore.mid 0 1
ecopy_rfout copy_rfout 0 rfout 0 1
ecopy_casc copy_casc 0 xdut.casc 0 1
ecopy_diode copy_diode 0 xdut.diode 0 1
ecopy_replica copy_replica 0 xdut.xcore.replica 0 1
xprobe1 copy_mid copy_gate copy_src 0 sg13_lv_nmos w=4u l=0.13u ng=1
xprobe2 copy_rfout copy_casc copy_mid 0 sg13_lv_nmos w=4u l=0.13u ng=1
xprobe3 copy_replica copy_diode 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xprobe4 copy_diode copy_casc copy_replica 0 sg13_lv_nmos w=6u l=0.13u ng=1

.control
op

* core device margins
let margin_m1_mv = 1e3*(v(xdut.xcore.mid) - v(src) - @n.xprobe1.nsg13_lv_nmos[vdss])
let margin_m2_mv = 1e3*(v(rfout) - v(xdut.xcore.mid) - @n.xprobe2.nsg13_lv_nmos[vdss])
let margin_m3_mv = 1e3*(v(xdut.xcore.replica) - @n.xprobe3.nsg13_lv_nmos[vdss])
let margin_m4_mv = 1e3*(v(xdut.diode) - v(xdut.xcore.replica) - @n.xprobe4.nsg13_lv_nmos[vdss])
* PMOS copies
let margin_copy_mv = 1e3*(@n.xdut.xcascbias.xmsource0.nsg13_lv_pmos[vds] - @n.xdut.xcascbias.xmsource0.nsg13_lv_pmos[vdss])
let margin_feed_mv = 1e3*(@n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[vds] - @n.xdut.xcascbias.xmpfeed.nsg13_lv_pmos[vdss])
* NMOS reference copy
let margin_reference_copy_mv = 1e3*(@n.xdut.xcascbias.xmcopy.nsg13_lv_nmos[vds] - @n.xdut.xcascbias.xmcopy.nsg13_lv_nmos[vdss])
print margin_m1_mv margin_m2_mv margin_m3_mv margin_m4_mv margin_copy_mv margin_feed_mv margin_reference_copy_mv
print v(xdut.gate) v(src) v(xdut.xcore.mid) v(xdut.casc) v(xdut.diode) v(xdut.xcore.replica) v(xdut.casc_bias)
print @n.xprobe1.nsg13_lv_nmos[vdss] @n.xdut.xcascbias.xmsource0.nsg13_lv_pmos[vds] @n.xdut.xcascbias.xmsource0.nsg13_lv_pmos[vdss]
.endc
.end
