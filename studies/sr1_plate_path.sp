* bank plates of bit 18 without their DC path after a supply ramp and a band change (second review, case SR1)
* The schematic of lna at tt twice, as drawn and without MD_18_p and MD_18_n. Each copy rings after the ramp
* and after a change from the 2.4 GHz band, against the ac resonance of its own .op and of the drawn copy's.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/lna.spice
.option klu

* BANKS WITHOUT THE PULL-DOWNS OF BIT 18
* lna_banks as netlisted from the schematic of commit 3d6754f, less MD_18_p and MD_18_n
.subckt lna_banks_cut band0 band1 trim0 trim1 trim2 trim3 att out_p out_n vdd vss
XC0_p out_p vss cap_cmim w=6.1u l=6.1u m=1
XC0_n out_n vss cap_cmim w=6.1u l=6.1u m=1
XCB_LOW_p out_p plate_low_p cap_cmim w=16.8u l=16.8u m=1
XCB_LOW_n out_n plate_low_n cap_cmim w=16.8u l=16.8u m=1
XMS_LOW plate_low_p bank_low plate_low_n vss sg13_lv_nmos w=62.87u l=0.13u ng=13 m=1
XMD_LOW_p plate_low_p bank_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD_LOW_n plate_low_n bank_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCB_18_p out_p plate_18_p cap_cmim w=20.4u l=20.4u m=1
XCB_18_n out_n plate_18_n cap_cmim w=20.4u l=20.4u m=1
XMS_18 plate_18_p bank_18 plate_18_n vss sg13_lv_nmos w=92.6u l=0.13u ng=19 m=1
XCB_T0_p out_p plate_t0_p cap_cmim w=5.4u l=5.4u m=1
XCB_T0_n out_n plate_t0_n cap_cmim w=5.4u l=5.4u m=1
XMS_T0 plate_t0_p trim0 plate_t0_n vss sg13_lv_nmos w=6.58u l=0.13u ng=1 m=1
XMD_T0_p plate_t0_p trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD_T0_n plate_t0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCB_T1_p out_p plate_t1_p cap_cmim w=7.5u l=7.5u m=1
XCB_T1_n out_n plate_t1_n cap_cmim w=7.5u l=7.5u m=1
XMS_T1 plate_t1_p trim1 plate_t1_n vss sg13_lv_nmos w=12.63u l=0.13u ng=3 m=1
XMD_T1_p plate_t1_p trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD_T1_n plate_t1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCB_T2_p out_p plate_t2_p cap_cmim w=10.6u l=10.6u m=1
XCB_T2_n out_n plate_t2_n cap_cmim w=10.6u l=10.6u m=1
XMS_T2 plate_t2_p trim2 plate_t2_n vss sg13_lv_nmos w=25.12u l=0.13u ng=5 m=1
XMD_T2_p plate_t2_p trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD_T2_n plate_t2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCB_T3_p out_p plate_t3_p cap_cmim w=14.9u l=14.9u m=1
XCB_T3_n out_n plate_t3_n cap_cmim w=14.9u l=14.9u m=1
XMS_T3 plate_t3_p trim3 plate_t3_n vss sg13_lv_nmos w=49.49u l=0.13u ng=10 m=1
XMD_T3_p plate_t3_p trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD_T3_n plate_t3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XRL_p out_p rl_p vss rppd w=1e-6 l=3.43u m=1 b=0
XRL_n out_n rl_n vss rppd w=1e-6 l=3.43u m=1 b=0
XMP_RL rl_n attb rl_p vdd sg13_lv_pmos w=12.91u l=0.13u ng=3 m=1
XMN_INV_ATT attb att vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP_INV_ATT attb att vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN_INV_BAND bank_low band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP_INV_BAND bank_low band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP_B18_0 b18_mid band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP_B18_1 bank_18 band1 b18_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN_B18_0 bank_18 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN_B18_1 bank_18 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt lna_cut in_p in_n band0 band1 trim0 trim1 trim2 trim3 lg att out_p out_n vdd vss
x1 in_p in_n out_p out_n vg1 vg1b vbp vdd vss lna_core
x2 lg band0 band1 vg1 vg1b vbp vdd vss lna_bias
x3 band0 band1 trim0 trim1 trim2 trim3 att out_p out_n vdd vss lna_banks_cut
.ends

* TANK, CHOKE, TERMINATION AND KICK
.param ltank=3.6n lchoke=10n rtank={6.283185307*2.1e9*ltank/10} cend={25*ltank*1e-6}
.param rchoke={30*6.283185307*2.1e9*lchoke} cchoke=50f
.param tramp=1u tswitch=5u tedge=2n tkick=6u ikick=0.5m ring_step=10p band1_from=0
.subckt surround in_p in_n out_p out_n vdd
LTP out_p tank_p {ltank}
RTP tank_p vdd {rtank}
CEP1 out_p 0 {cend}
CEP2 vdd 0 {cend}
LTN out_n tank_n {ltank}
RTN tank_n vdd {rtank}
CEN1 out_n 0 {cend}
CEN2 vdd 0 {cend}
LCP in_p choke_p {lchoke}
RCP in_p choke_p {rchoke}
CCP in_p choke_p {cchoke}
RDP choke_p 0 1
LCN in_n choke_n {lchoke}
RCN in_n choke_n {rchoke}
CCN in_n choke_n {cchoke}
RDN choke_n 0 1
CBP port_p in_p 100p
RSP port_p 0 50
CBN port_n in_n 100p
RSN port_n 0 50
Ikick out_n out_p dc 0 ac 1 pulse(0 {ikick} {tkick} 10p 10p 80p)
.ends

* SUPPLY AND PINS
* 1.8 GHz band at trim code 15, high gain. band1 holds band1_from until tswitch.
Vdd vdd 0 dc 1.2 pwl(0 0 {tramp} 1.2)
Vband0 band0 0 0
Vband1 band1 0 dc 0 pwl(0 0 {tramp} {band1_from} {tswitch} {band1_from} {tswitch+tedge} 0)
Vtrim0 trim0 0 dc 1.2 pwl(0 0 {tramp} 1.2)
Vtrim1 trim1 0 dc 1.2 pwl(0 0 {tramp} 1.2)
Vtrim2 trim2 0 dc 1.2 pwl(0 0 {tramp} 1.2)
Vtrim3 trim3 0 dc 1.2 pwl(0 0 {tramp} 1.2)
Vlg lg 0 0
Vatt att 0 0
Vgrid ring_grid 0 pulse(0 0 {tkick} {ring_step} {ring_step} {ring_step} {4*ring_step})

XDRAWN in_p in_n band0 band1 trim0 trim1 trim2 trim3 lg att out_p out_n vdd 0 lna
XSDRAWN in_p in_n out_p out_n vdd surround
XCUT cut_in_p cut_in_n band0 band1 trim0 trim1 trim2 trim3 lg att cut_out_p cut_out_n vdd 0 lna_cut
XSCUT cut_in_p cut_in_n cut_out_p cut_out_n vdd surround

.control
set num_threads=1
save out_p out_n cut_out_p cut_out_n xdrawn.x3.plate_18_p xcut.x3.plate_18_p
let fres_op = vector(2)
let fres_ring = vector(4)
let plate = vector(5)

* RESONANCE AT THE OPERATING POINT
op
let plate_18_op_drawn_v = v(xdrawn.x3.plate_18_p)
let plate_18_op_cut_v = v(xcut.x3.plate_18_p)
print plate_18_op_drawn_v plate_18_op_cut_v
ac lin 601 1.2e9 3.6e9
let phase_drawn = ph(v(out_p) - v(out_n))
let phase_cut = ph(v(cut_out_p) - v(cut_out_n))
meas ac fres_op_drawn when phase_drawn=0 fall=1
meas ac fres_op_cut when phase_cut=0 fall=1
let const.fres_op[0] = fres_op_drawn
let const.fres_op[1] = fres_op_cut

* RAMP IN THE 1.8 GHZ BAND, THEN A CHANGE FROM 2.4 GHZ
foreach from 0 1.2
  alterparam band1_from = $from
  reset
  tran 10n 6.0075u
  let ring_drawn = v(out_p) - v(out_n)
  let ring_cut = v(cut_out_p) - v(cut_out_n)
  meas tran offset_drawn find ring_drawn at=6u
  meas tran offset_cut find ring_cut at=6u
  meas tran plate_drawn find v(xdrawn.x3.plate_18_p) at=6u
  meas tran plate_cut find v(xcut.x3.plate_18_p) at=6u
  meas tran plate_before find v(xdrawn.x3.plate_18_p) at=4.99u
  let ring_drawn = ring_drawn - offset_drawn
  let ring_cut = ring_cut - offset_cut
  meas tran span_drawn trig ring_drawn val=0 rise=2 td=6.0005u targ ring_drawn val=0 rise=10 td=6.0005u
  meas tran span_cut trig ring_cut val=0 rise=2 td=6.0005u targ ring_cut val=0 rise=10 td=6.0005u
  if $from = 0
    let const.fres_ring[0] = 8/span_drawn
    let const.fres_ring[1] = 8/span_cut
    let const.plate[0] = plate_drawn
    let const.plate[1] = plate_cut
  else
    let const.fres_ring[2] = 8/span_drawn
    let const.fres_ring[3] = 8/span_cut
    let const.plate[2] = plate_drawn
    let const.plate[3] = plate_cut
    let const.plate[4] = plate_before
  end
end

* FIGURES
* The cut copy's own .op already holds its plates up, so its rings are also given against the drawn copy's .op.
let fres_op_drawn_ghz = const.fres_op[0]/1e9
let fres_op_cut_ghz = const.fres_op[1]/1e9
let fres_ramp_drawn_ghz = const.fres_ring[0]/1e9
let fres_ramp_cut_ghz = const.fres_ring[1]/1e9
let fres_band_drawn_ghz = const.fres_ring[2]/1e9
let fres_band_cut_ghz = const.fres_ring[3]/1e9
let fres_ramp_ratio_drawn = const.fres_ring[0]/const.fres_op[0]
let fres_ramp_ratio_cut = const.fres_ring[1]/const.fres_op[1]
let fres_ramp_cut_over_drawn_op = const.fres_ring[1]/const.fres_op[0]
let fres_band_ratio_drawn = const.fres_ring[2]/const.fres_op[0]
let fres_band_ratio_cut = const.fres_ring[3]/const.fres_op[1]
let fres_band_cut_over_drawn_op = const.fres_ring[3]/const.fres_op[0]
let plate_18_ramp_drawn_v = const.plate[0]
let plate_18_ramp_cut_v = const.plate[1]
let plate_18_band_drawn_v = const.plate[2]
let plate_18_band_cut_v = const.plate[3]
let plate_18_before_change_drawn_v = const.plate[4]
print fres_op_drawn_ghz fres_op_cut_ghz fres_ramp_drawn_ghz fres_ramp_cut_ghz fres_band_drawn_ghz fres_band_cut_ghz
print fres_ramp_ratio_drawn fres_ramp_ratio_cut fres_ramp_cut_over_drawn_op
print fres_band_ratio_drawn fres_band_ratio_cut fres_band_cut_over_drawn_op
print plate_18_ramp_drawn_v plate_18_ramp_cut_v plate_18_before_change_drawn_v plate_18_band_drawn_v plate_18_band_cut_v
.endc
.end
