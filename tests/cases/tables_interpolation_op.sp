* table interpolation check, one sg13_lv_nmos at a fixed bias
.lib cornerMOSlv.lib mos_tt
.temp 27
vg g 0 {vgs}
vd d 0 {vds}
xm1 d g 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers}
.control
set num_threads=1
op
let ids = @n.xm1.nsg13_lv_nmos[ids]
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let cgg = @n.xm1.nsg13_lv_nmos[cgg]
let cgsol = @n.xm1.nsg13_lv_nmos[cgsol]
let cgdol = @n.xm1.nsg13_lv_nmos[cgdol]
let sid = @n.xm1.nsg13_lv_nmos[sid]
print ids gm gds cgg cgsol cgdol sid
.endc
.end
