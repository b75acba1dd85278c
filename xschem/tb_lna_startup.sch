v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: supply current of lna after a ramp of vdd and its control pins from 0, and after its reference is let go from a forced zero-current state with the supply up, against its .op, and the tank's ring after the ramp and after a change from the 2.4 to the 1.8 GHz band against the ac resonance} 100 -760 0 0 0.4 0.4 {}
C {code_shown.sym} 100 -700 0 0 {name=BENCH only_toplevel=false
value="
* STATED TANK AND CHOKE
* L and choke are the engine's values. The block brings its own bias, banks and switches.
.param ltank=3.6n lchoke=10n
.param rtank=\{6.283185307*2.1e9*ltank/tank_q\} cend=\{tank_cend_ff_per_nh*ltank*1e-6\}
.param rchoke=\{choke_q*6.283185307*2.1e9*lchoke\} cchoke=\{choke_cpar_ff*1e-15\}
* CONTROL LEVELS
* Every bank switch is on in the 1.8 GHz band at trim code 15, so that each pair of plates must find its DC path.
.param band_code=0 trim_code=15 lg_on=0 att_on=0
.param level_band0=\{vdd*(band_code-2*floor(band_code/2))\} level_band1=\{vdd*floor(band_code/2)\}
.param level_trim0=\{vdd*(trim_code-2*floor(trim_code/2))\} level_trim1=\{vdd*(floor(trim_code/2)-2*floor(trim_code/4))\}
.param level_trim2=\{vdd*(floor(trim_code/4)-2*floor(trim_code/8))\} level_trim3=\{vdd*floor(trim_code/8)\}
.param level_lg=\{vdd*lg_on\} level_att=\{vdd*att_on\}
* BAND BEFORE THE CHANGE
* The band pins ramp to band_from and move to band_code at tswitch. The .op and the first run see band_code alone.
.param band_from=0
.param from_band0=\{vdd*(band_from-2*floor(band_from/2))\} from_band1=\{vdd*floor(band_from/2)\}
* RAMP, BAND CHANGE AND KICK
.param tramp=1u tswitch=5u tedge=2n tkick=6u tring=7.5n ramp_step=5n ring_step=10p ikick=0.5m
* FORCED ZERO-CURRENT STATE
* A reference without its start-up path still starts on the ramp, but from this state it waits for leakage.
* With forced=1 the supply and the pins stand at their levels from t = 0, and the .ic holds the reference's gate
* lines at zero current through the initial operating point and lets them go at t = 0. With forced=0 it holds
* them at the 0 V that the ramp starts from.
.param forced=0
.ic v(x1.x2.ref_n)=0 v(x1.x2.ref_p)=\{vdd*forced\}
.option klu
"}
C {code_shown.sym} 1300 -700 0 0 {name=CONTROL only_toplevel=false
value="
.csparam tkick=\{tkick\}
.csparam tring=\{tring\}
.csparam ramp_step=\{ramp_step\}
.csparam ring_step=\{ring_step\}
.control
save vdd#branch out_p out_n
* Made before the first analysis, these vectors sit in the const plot and outlive the plot of each run.
* A figure that cannot be read ends the run in an error, and quit stops it before any figure is printed.
let idd_op = 0
let fres_op = 0
let idd_ramp = 0
let fres_ramp = 0
let idd_band = 0
let fres_band = 0
let idd_forced = 0
let idd_release = 0
let settled_at = tkick
let count_from = tkick + 0.5n
let stop_at = tkick + tring

* CURRENT AND RESONANCE AT THE OPERATING POINT
op
let const.idd_op = -vdd#branch
if const.idd_op <= 0
  let idd_op = supply_draws_no_current
  quit 1
end
ac lin 301 1.2e9 2.7e9
let zdiff_phase = ph(v(out_p) - v(out_n))
let fres_zero_phase = 0
meas ac fres_zero_phase when zdiff_phase=0 fall=1
if fres_zero_phase <= 0
  let fres_op = ac_found_no_resonance
  quit 1
end
let const.fres_op = fres_zero_phase

* RAMP, THEN A BAND CHANGE FROM 2.4 GHZ
* ngspice keeps one largest step for a whole run. Vgrid, a source of zero amplitude, puts a breakpoint
* every ring_step from tkick on, so the ring is integrated at that step and the ramp at ramp_step.
foreach from 0 2
  alterparam band_from = $from
  reset
  tran $&ramp_step $&stop_at
  let in_ring = time ge settled_at
  if mean(in_ring)*length(in_ring) < tring/ring_step
    let in_ring = ring_step_not_kept
    quit 1
  end
  let ring = v(out_p) - v(out_n)
  meas tran idd_end find vdd#branch at=$&settled_at
  meas tran ring_offset find ring at=$&settled_at
  let ring = ring - ring_offset
  * meas keeps seven digits of what it prints, so each half of the count is taken as a span.
  let ring_early = 0
  let ring_late = 0
  meas tran ring_early trig ring val=0 rise=2 td=$&count_from targ ring val=0 rise=6 td=$&count_from
  meas tran ring_late trig ring val=0 rise=6 td=$&count_from targ ring val=0 rise=10 td=$&count_from
  if ring_early*ring_late <= 0
    let ring = kick_left_no_ring
    quit 1
  end
  * Once the ring has died, the crossings are those of the numerical floor, so the last four periods
  * must hold 1 uV and last as long as the first four.
  meas tran ring_middle when ring=0 rise=6 from=$&count_from
  meas tran ring_last when ring=0 rise=10 from=$&count_from
  meas tran ring_late_pp pp ring from=$&ring_middle to=$&ring_last
  if ring_late_pp < 1u
    let ring = kick_left_no_ring
    quit 1
  end
  if abs(ring_late/ring_early - 1) > 0.01
    let ring = kick_left_no_ring
    quit 1
  end
  if $from = 0
    let const.idd_ramp = -idd_end
    let const.fres_ramp = 8/(ring_early + ring_late)
  else
    let const.idd_band = -idd_end
    let const.fres_band = 8/(ring_early + ring_late)
  end
end

* FORCED ZERO-CURRENT STATE, LET GO AT T = 0
alterparam band_from = 0
alterparam forced = 1
reset
tran $&ramp_step $&settled_at
* An .ic on a net that does not exist is only a warning, so the gate lines are read back at t = 0.
* A net that cannot be read leaves the first values, which fail.
let ref_n_released = 1
let ref_p_released = 0
let ref_n_released = v(x1.x2.ref_n)[0]
let ref_p_released = v(x1.x2.ref_p)[0]
if abs(ref_n_released) > 1e-3 | abs(ref_p_released - v(vdd)[0]) > 1e-3
  let idd_forced = forced_state_not_reached
  quit 1
end
* meas cannot find the last point, which is the run's end at settled_at.
let const.idd_release = -vdd#branch[0]
let const.idd_forced = -vdd#branch[length(vdd#branch) - 1]

* RING FIGURES
let fres_op_ghz = const.fres_op/1e9
let fres_ramp_ghz = const.fres_ramp/1e9
let fres_band_ghz = const.fres_band/1e9
let fres_ramp_ratio = const.fres_ramp/const.fres_op
let fres_band_ratio = const.fres_band/const.fres_op
print fres_op_ghz fres_ramp_ghz fres_band_ghz fres_ramp_ratio fres_band_ratio

* TANK WITHIN REACH OF THE BAND
* At code 15 of the 1.8 GHz band the tank must ring at or below the band centre after the ramp and after the
* band change. Plates left floating put it near 2.07 GHz, and the .op holds them up as well, so the ratios
* to the .op cannot show it.
if const.fres_ramp > 1.84e9 | const.fres_band > 1.84e9
  let startup_ratio = tank_above_band_after_start
  quit 1
end

* SUPPLY FIGURES
* startup_ratio is the one of the two ratios that lies farther from 1.
let idd_op_ma = const.idd_op*1000
let idd_settled_ma = const.idd_ramp*1000
let idd_band_ma = const.idd_band*1000
let idd_release_ua = const.idd_release*1e6
let idd_forced_ma = const.idd_forced*1000
let startup_ramp_ratio = const.idd_ramp/const.idd_op
let startup_forced_ratio = const.idd_forced/const.idd_op
let startup_ratio = startup_ramp_ratio
if abs(startup_forced_ratio - 1) > abs(startup_ramp_ratio - 1)
  let startup_ratio = startup_forced_ratio
end
print idd_op_ma idd_settled_ma idd_band_ma idd_release_ua idd_forced_ma startup_ramp_ratio startup_forced_ratio startup_ratio
.endc
"}
C {vsource.sym} 2600 -600 0 0 {name=Vdd value="dc \{vdd\} pwl(0 \{vdd*forced\} \{tramp\} \{vdd\})"}
C {lab_pin.sym} 2600 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -570 0 1 {name=l2 sig_type=std_logic lab=0}
C {ind.sym} 2740 -600 0 0 {name=LTP value=\{ltank\} m=1}
C {lab_pin.sym} 2740 -630 0 1 {name=l3 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2740 -570 0 1 {name=l4 sig_type=std_logic lab=tank_p}
C {res.sym} 2880 -600 0 0 {name=RTP value=\{rtank\} m=1}
C {lab_pin.sym} 2880 -630 0 1 {name=l5 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2880 -570 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {capa.sym} 3020 -600 0 0 {name=CEP1 value=\{cend\} m=1}
C {lab_pin.sym} 3020 -630 0 1 {name=l7 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3020 -570 0 1 {name=l8 sig_type=std_logic lab=0}
C {capa.sym} 3160 -600 0 0 {name=CEP2 value=\{cend\} m=1}
C {lab_pin.sym} 3160 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3160 -570 0 1 {name=l10 sig_type=std_logic lab=0}
C {ind.sym} 3300 -600 0 0 {name=LTN value=\{ltank\} m=1}
C {lab_pin.sym} 3300 -630 0 1 {name=l11 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3300 -570 0 1 {name=l12 sig_type=std_logic lab=tank_n}
C {res.sym} 3440 -600 0 0 {name=RTN value=\{rtank\} m=1}
C {lab_pin.sym} 3440 -630 0 1 {name=l13 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3440 -570 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {capa.sym} 3580 -600 0 0 {name=CEN1 value=\{cend\} m=1}
C {lab_pin.sym} 3580 -630 0 1 {name=l15 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3580 -570 0 1 {name=l16 sig_type=std_logic lab=0}
C {capa.sym} 2600 -440 0 0 {name=CEN2 value=\{cend\} m=1}
C {lab_pin.sym} 2600 -470 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -410 0 1 {name=l18 sig_type=std_logic lab=0}
C {ind.sym} 2740 -440 0 0 {name=LCP value=\{lchoke\} m=1}
C {lab_pin.sym} 2740 -470 0 1 {name=l19 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2740 -410 0 1 {name=l20 sig_type=std_logic lab=choke_p}
C {res.sym} 2880 -440 0 0 {name=RCP value=\{rchoke\} m=1}
C {lab_pin.sym} 2880 -470 0 1 {name=l21 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2880 -410 0 1 {name=l22 sig_type=std_logic lab=choke_p}
C {capa.sym} 3020 -440 0 0 {name=CCP value=\{cchoke\} m=1}
C {lab_pin.sym} 3020 -470 0 1 {name=l23 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3020 -410 0 1 {name=l24 sig_type=std_logic lab=choke_p}
C {res.sym} 3160 -440 0 0 {name=RDP value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 3160 -470 0 1 {name=l25 sig_type=std_logic lab=choke_p}
C {lab_pin.sym} 3160 -410 0 1 {name=l26 sig_type=std_logic lab=0}
C {ind.sym} 3300 -440 0 0 {name=LCN value=\{lchoke\} m=1}
C {lab_pin.sym} 3300 -470 0 1 {name=l27 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3300 -410 0 1 {name=l28 sig_type=std_logic lab=choke_n}
C {res.sym} 3440 -440 0 0 {name=RCN value=\{rchoke\} m=1}
C {lab_pin.sym} 3440 -470 0 1 {name=l29 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3440 -410 0 1 {name=l30 sig_type=std_logic lab=choke_n}
C {capa.sym} 3580 -440 0 0 {name=CCN value=\{cchoke\} m=1}
C {lab_pin.sym} 3580 -470 0 1 {name=l31 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3580 -410 0 1 {name=l32 sig_type=std_logic lab=choke_n}
C {res.sym} 2600 -280 0 0 {name=RDN value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 2600 -310 0 1 {name=l33 sig_type=std_logic lab=choke_n}
C {lab_pin.sym} 2600 -250 0 1 {name=l34 sig_type=std_logic lab=0}
C {capa.sym} 2740 -280 0 0 {name=CBP value=100p m=1}
C {lab_pin.sym} 2740 -310 0 1 {name=l35 sig_type=std_logic lab=port_p}
C {lab_pin.sym} 2740 -250 0 1 {name=l36 sig_type=std_logic lab=in_p}
C {res.sym} 2880 -280 0 0 {name=RSP value=50 m=1}
C {lab_pin.sym} 2880 -310 0 1 {name=l37 sig_type=std_logic lab=port_p}
C {lab_pin.sym} 2880 -250 0 1 {name=l38 sig_type=std_logic lab=0}
C {capa.sym} 3020 -280 0 0 {name=CBN value=100p m=1}
C {lab_pin.sym} 3020 -310 0 1 {name=l39 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3020 -250 0 1 {name=l40 sig_type=std_logic lab=in_n}
C {res.sym} 3160 -280 0 0 {name=RSN value=50 m=1}
C {lab_pin.sym} 3160 -310 0 1 {name=l41 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3160 -250 0 1 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} 3300 -280 0 0 {name=Vband0 value="dc \{level_band0\} pwl(0 \{from_band0*forced\} \{tramp\} \{from_band0\} \{tswitch\} \{from_band0\} \{tswitch+tedge\} \{level_band0\})"}
C {lab_pin.sym} 3300 -310 0 1 {name=l43 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3300 -250 0 1 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} 3440 -280 0 0 {name=Vband1 value="dc \{level_band1\} pwl(0 \{from_band1*forced\} \{tramp\} \{from_band1\} \{tswitch\} \{from_band1\} \{tswitch+tedge\} \{level_band1\})"}
C {lab_pin.sym} 3440 -310 0 1 {name=l45 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3440 -250 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} 3580 -280 0 0 {name=Vtrim0 value="dc \{level_trim0\} pwl(0 \{level_trim0*forced\} \{tramp\} \{level_trim0\})"}
C {lab_pin.sym} 3580 -310 0 1 {name=l47 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3580 -250 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} 2600 -120 0 0 {name=Vtrim1 value="dc \{level_trim1\} pwl(0 \{level_trim1*forced\} \{tramp\} \{level_trim1\})"}
C {lab_pin.sym} 2600 -150 0 1 {name=l49 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2600 -90 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} 2740 -120 0 0 {name=Vtrim2 value="dc \{level_trim2\} pwl(0 \{level_trim2*forced\} \{tramp\} \{level_trim2\})"}
C {lab_pin.sym} 2740 -150 0 1 {name=l51 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2740 -90 0 1 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} 2880 -120 0 0 {name=Vtrim3 value="dc \{level_trim3\} pwl(0 \{level_trim3*forced\} \{tramp\} \{level_trim3\})"}
C {lab_pin.sym} 2880 -150 0 1 {name=l53 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2880 -90 0 1 {name=l54 sig_type=std_logic lab=0}
C {vsource.sym} 3020 -120 0 0 {name=Vlg value="dc \{level_lg\} pwl(0 \{level_lg*forced\} \{tramp\} \{level_lg\})"}
C {lab_pin.sym} 3020 -150 0 1 {name=l55 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3020 -90 0 1 {name=l56 sig_type=std_logic lab=0}
C {vsource.sym} 3160 -120 0 0 {name=Vatt value="dc \{level_att\} pwl(0 \{level_att*forced\} \{tramp\} \{level_att\})"}
C {lab_pin.sym} 3160 -150 0 1 {name=l57 sig_type=std_logic lab=att}
C {lab_pin.sym} 3160 -90 0 1 {name=l58 sig_type=std_logic lab=0}
C {isource.sym} 3300 -120 0 0 {name=Ikick value="dc 0 ac 1 pulse(0 \{ikick\} \{tkick\} 10p 10p 80p)"}
C {lab_pin.sym} 3300 -150 0 1 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3300 -90 0 1 {name=l60 sig_type=std_logic lab=out_p}
C {vsource.sym} 3440 -120 0 0 {name=Vgrid value="pulse(0 0 \{tkick\} \{ring_step\} \{ring_step\} \{ring_step\} \{4*ring_step\})"}
C {lab_pin.sym} 3440 -150 0 1 {name=l61 sig_type=std_logic lab=ring_grid}
C {lab_pin.sym} 3440 -90 0 1 {name=l62 sig_type=std_logic lab=0}
C {lna.sym} 4000 -200 0 0 {name=x1}
C {lab_pin.sym} 3880 -400 0 0 {name=l63 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3880 -360 0 0 {name=l64 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3880 -320 0 0 {name=l65 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3880 -280 0 0 {name=l66 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3880 -240 0 0 {name=l67 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3880 -200 0 0 {name=l68 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3880 -160 0 0 {name=l69 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3880 -120 0 0 {name=l70 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3880 -80 0 0 {name=l71 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3880 -40 0 0 {name=l72 sig_type=std_logic lab=att}
C {lab_pin.sym} 4120 -400 0 1 {name=l73 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4120 -360 0 1 {name=l74 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4000 -460 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 60 0 1 {name=l76 sig_type=std_logic lab=0}
