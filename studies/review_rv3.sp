* RV3 off band bank cell at 2.44 GHz against the bottom-plate DC path
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.temp 85

vsup vdd 0 1.14

* CELL A, ABOUT 12 KOHM TO VSS
vpa tpa 0 dc 1.14 ac 0.5
vna tna 0 dc 1.14 ac 0.5 180
XCPA tpa bpa cap_cmim w=29.44u l=29.44u
XCNA tna bna cap_cmim w=29.44u l=29.44u
XSWA bpa 0 bna 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRPA bpa 0 0 rppd w=0.5u l=20u
XRNA bna 0 0 rppd w=0.5u l=20u

* CELL B, ABOUT 115 KOHM TO VSS
vpb tpb 0 dc 1.14 ac 0.5
vnb tnb 0 dc 1.14 ac 0.5 180
XCPB tpb bpb cap_cmim w=29.44u l=29.44u
XCNB tnb bnb cap_cmim w=29.44u l=29.44u
XSWB bpb 0 bnb 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRPB bpb 0 0 rppd w=0.5u l=200u
XRNB bnb 0 0 rppd w=0.5u l=200u

* CELL C, AS B WITH THE OFF PLATES HELD AT VDD
vpc tpc 0 dc 1.14 ac 0.5
vnc tnc 0 dc 1.14 ac 0.5 180
XCPC tpc bpc cap_cmim w=29.44u l=29.44u
XCNC tnc bnc cap_cmim w=29.44u l=29.44u
XSWC bpc 0 bnc 0 sg13_lv_nmos w=200u l=0.13u ng=40
XRPC bpc vdd 0 rppd w=0.5u l=200u
XRNC bnc vdd 0 rppd w=0.5u l=200u

.control
ac lin 1 2.44g 2.44g
let ya = -i(vpa)
let yb = -i(vpb)
let yc = -i(vpc)
let q_12k = imag(ya)/real(ya)
let q_115k = imag(yb)/real(yb)
let q_115k_vdd = imag(yc)/real(yc)
let c_off_12k_ff = 2e15*imag(ya)/(2*pi*2.44e9)
let c_off_115k_ff = 2e15*imag(yb)/(2*pi*2.44e9)
let c_off_vdd_ff = 2e15*imag(yc)/(2*pi*2.44e9)
let g_12k_us = 2e6*real(ya)
print q_12k q_115k q_115k_vdd c_off_12k_ff c_off_115k_ff c_off_vdd_ff g_12k_us
.endc
.end
