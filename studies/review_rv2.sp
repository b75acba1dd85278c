* RV2 band bank cell Q at ss_hot with the switch sized at the nominal capacitance
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85

vsup vdd 0 1.14

* CELL A, 2.27 OHM PER SIDE (SWITCH 177 UM)
vpa tpa 0 dc 1.14 ac 0.5
vna tna 0 dc 1.14 ac 0.5 180
XCPA tpa bpa cap_cmim w=29.44u l=29.44u
XCNA tna bna cap_cmim w=29.44u l=29.44u
XSWA bpa vdd bna 0 sg13_lv_nmos w=177u l=0.13u ng=35
XRPA bpa 0 0 rppd w=0.5u l=200u
XRNA bna 0 0 rppd w=0.5u l=200u

* CELL B, SWITCH 200 UM
vpb tpb 0 dc 1.14 ac 0.5
vnb tnb 0 dc 1.14 ac 0.5 180
XCPB tpb bpb cap_cmim w=29.44u l=29.44u
XCNB tnb bnb cap_cmim w=29.44u l=29.44u
XSWB bpb vdd bnb 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRPB bpb 0 0 rppd w=0.5u l=200u
XRNB bnb 0 0 rppd w=0.5u l=200u

.control
ac lin 1 1.84g 1.84g
let ya = -i(vpa)
let yb = -i(vpb)
let q_177u = imag(ya)/real(ya)
let q_200u = imag(yb)/real(yb)
let c_side_pf = 2e12*imag(ya)/(2*pi*1.84e9)
let r_side_177u = real(1/ya)/2
let r_side_200u = real(1/yb)/2
print q_177u q_200u c_side_pf r_side_177u r_side_200u
.endc
.end
