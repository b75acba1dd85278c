* RV5 trim step at 2.44 GHz when L is the largest that the smallest capacitance allows
* Assumed per side: 0.52 pF of device and wiring capacitance, no inductor end capacitance,
* L = 6.81 nH from that rule, band bank of 473 fF off, trim step 40 fF.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.subckt cell tp tn g w=5u l=5u wsw=1u ng=1
XCP tp bp cap_cmim w={w} l={l}
XCN tn bn cap_cmim w={w} l={l}
XSW bp g bn 0 sg13_lv_nmos w={wsw} l=0.13u ng={ng}
XRP bp 0 0 rppd w=0.5u l=200u
XRN bn 0 0 rppd w=0.5u l=200u
.ends

.subckt tank op on vdd b0 b1 b2 b3
LP vdd mp 6.81n
RP mp op 8.99
LN vdd mn 6.81n
RN mn on 8.99
CDP op 0 0.52p
CDN on 0 0.52p
XT0 op on b0 cell w=5.16u l=5.16u wsw=6.2u ng=1
XT1 op on b1 cell w=7.30u l=7.30u wsw=12.3u ng=2
XT2 op on b2 cell w=10.33u l=10.33u wsw=24.6u ng=5
XT3 op on b3 cell w=14.61u l=14.61u wsw=49.3u ng=10
XBAND op on 0 cell w=17.76u l=17.76u wsw=72.8u ng=15
.ends

vsup vdd 0 1.2

* CODE 1
XA ap an vdd vdd 0 0 0 tank
ia ap an dc 0 ac 1
* CODE 2
XB bp bn vdd 0 vdd 0 0 tank
ib bp bn dc 0 ac 1

.control
ac lin 2401 2.2g 2.8g
let za = mag(v(ap)-v(an))
let zb = mag(v(bp)-v(bn))
meas ac zpeak_a max za
meas ac zpeak_b max zb
meas ac f_code1 when za=zpeak_a
meas ac f_code2 when zb=zpeak_b
let step_mhz = (f_code1 - f_code2)/1e6
print step_mhz
.endc
.end
