* RV4 band leg mirror whose drain sits at vbp while its diode sits at VGS
* Run as is for ff_hot_high, then with mos_tt, 27 and 1.2 (or mos_ss, -40 and 1.14) for the reference.
.lib cornerMOSlv.lib mos_ff
.temp 85

vsup vdd 0 1.26

* SHORT LEG, L = 0.13 UM
ira vdd nda 10u
XDA nda nda 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLA lda nda 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XSA vbpa vdd lda 0 sg13_lv_nmos w=2u l=0.13u ng=1
vra vdd ra 0
XPA vbpa vbpa ra ra sg13_lv_pmos w=5u l=0.13u ng=1
XMA 0 vbpa vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

* LONG LEG, L = 1 UM
irb vdd ndb 10u
XDB ndb ndb 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLB ldb ndb 0 0 sg13_lv_nmos w=6u l=1u ng=3
XSB vbpb vdd ldb 0 sg13_lv_nmos w=2u l=0.13u ng=1
vrb vdd rb 0
XPB vbpb vbpb rb rb sg13_lv_pmos w=5u l=0.13u ng=1
XMB 0 vbpb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

.control
op
let leg_ratio_short = i(vra)/30u
let leg_ratio_long = i(vrb)/30u
print v(nda) v(lda) v(vbpa) leg_ratio_short
print v(ndb) v(ldb) v(vbpb) leg_ratio_long
.endc
.end
