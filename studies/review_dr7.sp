* low gain with M1 halved, on the engine's lna_core at tt (design review, case DR7)
* M1B off, vbp at vdd so the loop is open, RL across the tank pins as an ideal resistor,
* tank and choke with the locked loss models, bias replica fed with the engine's reference current.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vddv=1.2 w1a=380u ng1a=76
.param ltank=3.6n lchoke=12n ctank=0.9862p rl=3039 iref_n=16.60u
.param rtank={6.283185307*2.1e9*ltank/10} cend={25*ltank*1e-6}
.param rchoke={30*6.283185307*2.1e9*lchoke}

Vdd vdd 0 {vddv}
Vbias vbias 0 {vddv}
I1 vbias nrep {iref_n}
XMR1 nrep nrep 0 0 sg13_lv_nmos w=10u l=0.15u ng=2 m=1
R1 nrep vg1 10k
C1 vg1 0 10p

* SIDE P
XM1A_p out_p vg1 in_p 0 sg13_lv_nmos w={w1a} l=0.15u ng={ng1a} m=1
XM1B_p out_p 0 in_p 0 sg13_lv_nmos w=380u l=0.15u ng=76 m=1
XM2_p in_n gate_p vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 m=1
XCC_p out_p gate_p cap_cmim w=17.2u l=17.2u m=1
XRB_p gate_p vdd 0 rppd w=0.5u l=12.9u m=1 b=0
LTP out_p tank_p {ltank}
RTP tank_p vdd {rtank}
CEP out_p 0 {cend}
CTP out_p 0 {ctank}
LCP in_p choke_p {lchoke}
RCP in_p choke_p {rchoke}
CCP in_p choke_p 50f
RDP choke_p 0 1
CBP port_p in_p 100p
V1 port_p 0 dc 0 ac 1 portnum 1 z0 50

* SIDE N
XM1A_n out_n vg1 in_n 0 sg13_lv_nmos w={w1a} l=0.15u ng={ng1a} m=1
XM1B_n out_n 0 in_n 0 sg13_lv_nmos w=380u l=0.15u ng=76 m=1
XM2_n in_p gate_n vdd vdd sg13_lv_pmos w=20u l=0.26u ng=4 m=1
XCC_n out_n gate_n cap_cmim w=17.2u l=17.2u m=1
XRB_n gate_n vdd 0 rppd w=0.5u l=12.9u m=1 b=0
LTN out_n tank_n {ltank}
RTN tank_n vdd {rtank}
CEN out_n 0 {cend}
CTN out_n 0 {ctank}
LCN in_n choke_n {lchoke}
RCN in_n choke_n {rchoke}
CCN in_n choke_n 50f
RDN choke_n 0 1
CBN port_n in_n 100p
V2 port_n 0 dc 0 ac 1 180 portnum 2 z0 50

* LOAD SHUNT
RL out_p out_n {rl}

.control
set num_threads=1
sp lin 15 2.10e9 2.17e9
let sdd11_db = db((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2)
meas sp s11_21_lo_db max sdd11_db
alterparam w1a=190u
alterparam ng1a=38
reset
sp lin 15 2.10e9 2.17e9
let sdd11_halved_db = db((s_1_1 - s_1_2 - s_2_1 + s_2_2)/2)
meas sp s11_21_lo_m1_halved_db max sdd11_halved_db
.endc
.end
