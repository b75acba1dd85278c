* bank switch between floating MIM bottom plates at power-up (second review, case SR1)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
Vdd vdd 0 pwl(0 0 1u 1.2)
Vband band 0 pwl(0 0 1u 1.2)
LTP vdd tp 2.5n
RTP tp out_p 3.3
LTN vdd tn 2.5n
RTN tn out_n 3.3
XCP out_p plate_p cap_cmim w=29.4e-6 l=29.4e-6 m=1
XCN out_n plate_n cap_cmim w=29.4e-6 l=29.4e-6 m=1
XSW plate_p band plate_n 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.control
tran 5n 2u
meas tran plate_at_2us find v(plate_p) at=2u
let vgs = v(band) - v(plate_p)
meas tran vgs_at_2us find vgs at=2u
.endc
.end
