v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stab: ring of lna_core after a differential kick at the outputs, inputs open but for the chokes, trim codes 0 and 15 of the 2.1 GHz band} 100 -760 0 0 0.4 0.4 {}
C {code_shown.sym} 100 -700 0 0 {name=BENCH only_toplevel=false
value="
* STATED TANK AND CHOKE
* L, choke, trim bank and bias currents are the engine's tt values for the 2.1 GHz band
* The control block sets trim_code to each end of the trim range in turn.
.param ltank=3.6n lchoke=10n
.param ctank_first=730.7f ctank_step=35.15f trim_code=7 ctank_detune=0
.param ctank=\{ctank_first+trim_code*ctank_step+ctank_detune\}
.param rtank=\{6.283185307*2.1e9*ltank/tank_q\} cend=\{tank_cend_ff_per_nh*ltank*1e-6\}
.param rchoke=\{choke_q*6.283185307*2.1e9*lchoke\} cchoke=\{choke_cpar_ff*1e-15\}
* BENCH BIAS
.param iref_n=25.79u iref_p=32.66u feedback=1
* KICK
* 45 fC into out_p and out of out_n after the operating point, about 10 mV of ring 5 ns later
.param ikick=0.5m tkick=1n ring_step=5p
* KLU gave the same rings as the default solver within 0.001 dB here, in half the time.
.option klu
"}
C {code_shown.sym} 700 -700 0 0 {name=CONTROL only_toplevel=false
value="
.csparam tkick=\{tkick\}
.csparam ring_step=\{ring_step\}
.csparam ctank_first=\{ctank_first\}
.csparam ctank_step=\{ctank_step\}
.control
save out_p out_n
let early_start = tkick + 5e-9
let early_stop = tkick + 10e-9
let late_start = tkick + 25e-9
let late_stop = tkick + 30e-9

* RING AT EACH END OF THE TRIM RANGE
* The transient starts from the operating point, and the ring before the kick shows that it stays there.
* Amplitudes are peak to peak, so an offset between the outputs does not count.
* A code without a ring after the kick leaves growth_db unset, which ends the run in an error.
* Made before the first analysis, worst and found sit in the const plot and outlive each tran plot.
let worst = 0
let found = 0
foreach code 0 15
  alterparam trim_code = $code
  reset
  tran $&ring_step $&late_stop 0 $&ring_step
  let ring = v(out_p) - v(out_n)
  meas tran ring_before pp ring from=0 to=$&tkick
  meas tran ring_early pp ring from=$&early_start to=$&early_stop
  meas tran ring_late pp ring from=$&late_start to=$&late_stop
  if ring_early < 1e-6
    let growth = kick_left_no_ring
  else
    let growth = db(ring_late/ring_early)
    if const.found = 0 | growth > const.worst
      let const.worst = growth
    end
    let const.found = const.found + 1
  end
  let ctank_21_code\{$code\}_ff = (ctank_first + $code*ctank_step)*1e15
  let ring_21_code\{$code\}_before_uv = ring_before*1e6
  let ring_21_code\{$code\}_early_uv = ring_early*1e6
  let ring_21_code\{$code\}_late_uv = ring_late*1e6
  let growth_21_code\{$code\}_db = growth
  print ctank_21_code\{$code\}_ff ring_21_code\{$code\}_before_uv ring_21_code\{$code\}_early_uv ring_21_code\{$code\}_late_uv growth_21_code\{$code\}_db
end

* WORST OF THE TWO
if const.found < 2
  let growth_db = stab_missed_a_code
else
  let growth_db = const.worst
end
print growth_db
.endc
"}
C {vsource.sym} 100 160 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} 100 130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 190 0 1 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} 240 160 0 0 {name=Vbias value=\{vdd\}}
C {lab_pin.sym} 240 130 0 1 {name=l3 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 240 190 0 1 {name=l4 sig_type=std_logic lab=0}
C {isource.sym} 380 160 0 0 {name=I1 value=\{iref_n\}}
C {lab_pin.sym} 380 130 0 1 {name=l5 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 380 190 0 1 {name=l6 sig_type=std_logic lab=nrep}
C {res.sym} 520 160 0 0 {name=R1 value=10k m=1}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 520 190 0 1 {name=l8 sig_type=std_logic lab=vg1}
C {capa.sym} 660 160 0 0 {name=C1 value=10p m=1}
C {lab_pin.sym} 660 130 0 1 {name=l9 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 660 190 0 1 {name=l10 sig_type=std_logic lab=0}
C {res.sym} 800 160 0 0 {name=R1b value=10k m=1}
C {lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=g1b_drive}
C {lab_pin.sym} 800 190 0 1 {name=l12 sig_type=std_logic lab=vg1b}
C {capa.sym} 940 160 0 0 {name=C1b value=10p m=1}
C {lab_pin.sym} 940 130 0 1 {name=l13 sig_type=std_logic lab=vg1b}
C {lab_pin.sym} 940 190 0 1 {name=l14 sig_type=std_logic lab=0}
C {isource.sym} 1080 160 0 0 {name=I2 value=\{iref_p\}}
C {lab_pin.sym} 1080 130 0 1 {name=l15 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1080 190 0 1 {name=l16 sig_type=std_logic lab=0}
C {res.sym} 100 0 0 0 {name=R2 value=10k m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l17 sig_type=std_logic lab=bp_drive}
C {lab_pin.sym} 100 30 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {capa.sym} 240 0 0 0 {name=C2 value=10p m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 30 0 1 {name=l20 sig_type=std_logic lab=0}
C {ind.sym} 380 0 0 0 {name=LTP value=\{ltank\} m=1}
C {lab_pin.sym} 380 -30 0 1 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 380 30 0 1 {name=l22 sig_type=std_logic lab=tank_p}
C {res.sym} 520 0 0 0 {name=RTP value=\{rtank\} m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l23 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 520 30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {capa.sym} 660 0 0 0 {name=CEP1 value=\{cend\} m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l25 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 660 30 0 1 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} 800 0 0 0 {name=CEP2 value=\{cend\} m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l28 sig_type=std_logic lab=0}
C {capa.sym} 940 0 0 0 {name=CTP value=\{ctank\} m=1}
C {lab_pin.sym} 940 -30 0 1 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 940 30 0 1 {name=l30 sig_type=std_logic lab=0}
C {ind.sym} 1080 0 0 0 {name=LTN value=\{ltank\} m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l31 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1080 30 0 1 {name=l32 sig_type=std_logic lab=tank_n}
C {res.sym} 100 -160 0 0 {name=RTN value=\{rtank\} m=1}
C {lab_pin.sym} 100 -190 0 1 {name=l33 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 100 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {capa.sym} 240 -160 0 0 {name=CEN1 value=\{cend\} m=1}
C {lab_pin.sym} 240 -190 0 1 {name=l35 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 240 -130 0 1 {name=l36 sig_type=std_logic lab=0}
C {capa.sym} 380 -160 0 0 {name=CEN2 value=\{cend\} m=1}
C {lab_pin.sym} 380 -190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -130 0 1 {name=l38 sig_type=std_logic lab=0}
C {capa.sym} 520 -160 0 0 {name=CTN value=\{ctank\} m=1}
C {lab_pin.sym} 520 -190 0 1 {name=l39 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 520 -130 0 1 {name=l40 sig_type=std_logic lab=0}
C {ind.sym} 660 -160 0 0 {name=LCP value=\{lchoke\} m=1}
C {lab_pin.sym} 660 -190 0 1 {name=l41 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 660 -130 0 1 {name=l42 sig_type=std_logic lab=choke_p}
C {res.sym} 800 -160 0 0 {name=RCP value=\{rchoke\} m=1}
C {lab_pin.sym} 800 -190 0 1 {name=l43 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 800 -130 0 1 {name=l44 sig_type=std_logic lab=choke_p}
C {capa.sym} 940 -160 0 0 {name=CCP value=\{cchoke\} m=1}
C {lab_pin.sym} 940 -190 0 1 {name=l45 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 940 -130 0 1 {name=l46 sig_type=std_logic lab=choke_p}
C {res.sym} 1080 -160 0 0 {name=RDP value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 1080 -190 0 1 {name=l47 sig_type=std_logic lab=choke_p}
C {lab_pin.sym} 1080 -130 0 1 {name=l48 sig_type=std_logic lab=0}
C {ind.sym} 100 -320 0 0 {name=LCN value=\{lchoke\} m=1}
C {lab_pin.sym} 100 -350 0 1 {name=l49 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 100 -290 0 1 {name=l50 sig_type=std_logic lab=choke_n}
C {res.sym} 240 -320 0 0 {name=RCN value=\{rchoke\} m=1}
C {lab_pin.sym} 240 -350 0 1 {name=l51 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 240 -290 0 1 {name=l52 sig_type=std_logic lab=choke_n}
C {capa.sym} 380 -320 0 0 {name=CCN value=\{cchoke\} m=1}
C {lab_pin.sym} 380 -350 0 1 {name=l53 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 380 -290 0 1 {name=l54 sig_type=std_logic lab=choke_n}
C {res.sym} 520 -320 0 0 {name=RDN value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 520 -350 0 1 {name=l55 sig_type=std_logic lab=choke_n}
C {lab_pin.sym} 520 -290 0 1 {name=l56 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MR1 l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l65 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1280 120 0 0 {name=l66 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1320 150 0 1 {name=l67 sig_type=std_logic lab=0}
C {lab_pin.sym} 1320 120 0 1 {name=l68 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -80 0 0 {name=MR2 l=0.26u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l69 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1280 -80 0 0 {name=l70 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1320 -50 0 1 {name=l71 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1320 -80 0 1 {name=l72 sig_type=std_logic lab=vbias}
C {lna_core.sym} 1600 0 0 0 {name=x1}
C {lab_pin.sym} 1500 -80 0 0 {name=l73 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1500 -40 0 0 {name=l74 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1500 0 0 0 {name=l75 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1500 40 0 0 {name=l76 sig_type=std_logic lab=vg1b}
C {lab_pin.sym} 1500 80 0 0 {name=l77 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -80 0 1 {name=l78 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1700 -40 0 1 {name=l79 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1600 -120 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 120 0 1 {name=l81 sig_type=std_logic lab=0}
C {vcvs.sym} 1700 -480 0 0 {name=EG1B value=\{feedback\}}
C {lab_pin.sym} 1700 -510 0 1 {name=l92 sig_type=std_logic lab=g1b_drive}
C {lab_pin.sym} 1700 -450 0 1 {name=l93 sig_type=std_logic lab=0}
C {lab_pin.sym} 1660 -500 0 0 {name=l94 sig_type=std_logic lab=nrep}
C {lab_pin.sym} 1660 -460 0 0 {name=l95 sig_type=std_logic lab=0}
C {vcvs.sym} 1900 -480 0 0 {name=EBP value=\{feedback\}}
C {lab_pin.sym} 1900 -510 0 1 {name=l96 sig_type=std_logic lab=bp_drive}
C {lab_pin.sym} 1900 -450 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -500 0 0 {name=l98 sig_type=std_logic lab=prep}
C {lab_pin.sym} 1860 -460 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {isource.sym} 660 -320 0 0 {name=Ikick value="pulse(0 \{ikick\} \{tkick\} 10p 10p 80p 1)"}
C {lab_pin.sym} 660 -350 0 1 {name=l57 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 660 -290 0 1 {name=l58 sig_type=std_logic lab=out_p}
