* RV1 one-device start-up of the constant-gm reference left on at ff_cold
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp -40

vsup vdd 0 pwl(0 0 1u 1.26)

* REFERENCE WITH DIODE START-UP
XN1 n1 n1 0 0 sg13_lv_nmos w=2u l=1u ng=1
XN2 n2 n1 ns 0 sg13_lv_nmos w=8u l=1u ng=1
XR ns 0 0 rppd w=1u l=75u
vm3 vdd m3 0
XP3 n1 n2 m3 vdd sg13_lv_pmos w=4u l=1u ng=1
XP4 n2 n2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
vm5 n2 m5 0
XSU m5 m5 n1 0 sg13_lv_nmos w=1u l=1u ng=1

* SAME REFERENCE KICKED ONCE, NO START-UP DEVICE
XK1 k1 k1 0 0 sg13_lv_nmos w=2u l=1u ng=1
XK2 k2 k1 ks 0 sg13_lv_nmos w=8u l=1u ng=1
XKR ks 0 0 rppd w=1u l=75u
vk3 vdd q3 0
XK3 k1 k2 q3 vdd sg13_lv_pmos w=4u l=1u ng=1
XK4 k2 k2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
ikick k2 k1 pulse(0 2u 0 1n 1n 1.5u 10u)

.control
tran 5n 4u
meas tran iref_startup find i(vm3) at=4u
meas tran i_startup_device find i(vm5) at=4u
meas tran iref_clean find i(vk3) at=4u
let ratio = iref_startup/iref_clean
print ratio
.endc
.end
