* load-shunt switch with its channel at vdd (second review, case SR4)
.lib cornerMOSlv.lib mos_tt
.param vddv=1.2
Vdd vdd 0 {vddv}
Vatt att 0 {vddv}
LTP vdd out_p 2.5n
LTN vdd out_n 2.5n
XSW out_p att out_n 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XREF ref_d att ref_s 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
Vref_d ref_d 0 0.01
Vref_s ref_s 0 0
.control
op
let ron_at_vdd = 1/(@n.xsw.nsg13_lv_nmos[gds] + 1e-15)
let ron_at_ground = 1/@n.xref.nsg13_lv_nmos[gds]
print v(out_p) v(out_n) ron_at_vdd ron_at_ground
.endc
.end
