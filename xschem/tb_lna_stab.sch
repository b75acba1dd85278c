v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stab: ring of lna after a differential kick at the outputs, input open but for the chokes, every band and trim code by the tank admittance, kicked at the worst code of each band} 100 -760 0 0 0.4 0.4 {}
C {code_shown.sym} 100 -700 0 0 {name=BENCH only_toplevel=false
value="
* STATED TANK AND CHOKE
* L and choke are the engine's values. The block brings its own bias, banks and switches.
.param ltank=3.6n lchoke=10n
.param rtank=\{6.283185307*2.1e9*ltank/tank_q\} cend=\{tank_cend_ff_per_nh*ltank*1e-6\}
.param rchoke=\{choke_q*6.283185307*2.1e9*lchoke\} cchoke=\{choke_cpar_ff*1e-15\}
* CONTROL LEVELS
* lg and att stay low. High gain closes the feedback loop and leaves RL off, so it is the setting to judge.
.param band_code=1 trim_code=0 lg_on=0 att_on=0
.param level_band0=\{vdd*(band_code-2*floor(band_code/2))\} level_band1=\{vdd*floor(band_code/2)\}
.param level_trim0=\{vdd*(trim_code-2*floor(trim_code/2))\} level_trim1=\{vdd*(floor(trim_code/2)-2*floor(trim_code/4))\}
.param level_trim2=\{vdd*(floor(trim_code/4)-2*floor(trim_code/8))\} level_trim3=\{vdd*floor(trim_code/8)\}
.param level_lg=\{vdd*lg_on\} level_att=\{vdd*att_on\}
* KICK
* 45 fC into out_p and out of out_n after the operating point. The 10 ps step reads up to 1.3 % less decay
* than 5 ps on the extracted block, in about half the time.
.param ikick=0.5m tkick=1n ring_step=10p
* ADMITTANCE SWEEP
.param sweep_start=1.2e9 sweep_stop=3.6e9 sweep_points=61
* KLU gave the same figures as the default solver within 0.002 dB here, in 60 % of the time.
.option klu
"}
C {code_shown.sym} 1300 -700 0 0 {name=CONTROL only_toplevel=false
value="
.csparam tkick=\{tkick\}
.csparam ring_step=\{ring_step\}
.csparam sweep_start=\{sweep_start\}
.csparam sweep_stop=\{sweep_stop\}
.csparam sweep_points=\{sweep_points\}
.csparam corner_vdd=\{vdd\}
.control
save out_p out_n
let early_start = tkick + 5e-9
let early_stop = tkick + 10e-9
let late_start = tkick + 25e-9
let late_stop = tkick + 30e-9

* Made before the first analysis, these vectors sit in the const plot and outlive each analysis.
* .csparam is read again at each reset, so the corner's supply is kept in a vector of its own.
let supply = corner_vdd
let pin_level = 0
let band_index = 0
let point = 0
let resonances = 0
let code_growth = 0
let code_freq = 0
let code_conductance = 0
let worst_code = -1
let worst_growth = 0
let kicked = 0
let worst_kick = 0

foreach band 18 21 24
  let const.band_index = ($band - 18)/3
  alterparam band_code = $&const.band_index
  let const.worst_code = -1

  * TANK ADMITTANCE AT EVERY TRIM CODE
  * The kick source carries 1 A of AC, so 1/(v(out_p) - v(out_n)) is the admittance G + jB at the outputs.
  * Where B rises through zero the ring decays at G/(dB/domega), and the kick's windows 20 ns apart
  * would read -8.686*20 ns*G/(dB/domega). dB/domega is a central difference one sweep step each side.
  * Every rising zero in the sweep is taken, and a code is judged by its worst.
  * alter sets the trim pins to the levels of each code at the corner's supply after one reset for the
  * band, since a reset reads the extracted block again.
  reset
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.pin_level = const.supply*($code - 2*floor($code/2))
    alter @vtrim0[dc] = $&const.pin_level
    let const.pin_level = const.supply*(floor($code/2) - 2*floor($code/4))
    alter @vtrim1[dc] = $&const.pin_level
    let const.pin_level = const.supply*(floor($code/4) - 2*floor($code/8))
    alter @vtrim2[dc] = $&const.pin_level
    let const.pin_level = const.supply*floor($code/8)
    alter @vtrim3[dc] = $&const.pin_level
    ac lin $&sweep_points $&sweep_start $&sweep_stop
    let admittance = 1/(v(out_p) - v(out_n))
    let conductance = real(admittance)
    let susceptance = imag(admittance)
    let freq = real(frequency)
    let last = length(susceptance) - 1
    let rising = (susceptance[0,last-1] le 0) & (susceptance[1,last] gt 0)
    * A missing vector ends the run in an error, and quit stops it before any later figure.
    if rising[0] > 0 | rising[last-1] > 0
      let code_growth = resonance_at_sweep_edge
      quit 1
    end
    let const.resonances = 0
    let const.point = 1
    while const.point < last - 1
      let segment = const.point
      if rising[segment] > 0
        let share = -susceptance[segment]/(susceptance[segment+1] - susceptance[segment])
        let resonance = freq[segment] + share*(freq[segment+1] - freq[segment])
        let conductance_at = conductance[segment] + share*(conductance[segment+1] - conductance[segment])
        let below = susceptance[segment-1] + share*(susceptance[segment] - susceptance[segment-1])
        let above = susceptance[segment+1] + share*(susceptance[segment+2] - susceptance[segment+1])
        let slope = (above - below)/(2*pi*(freq[segment+1] - freq[segment-1]))
        let growth = -20*log10(exp(1))*(late_start - early_start)*conductance_at/slope
        if const.resonances = 0 | growth > const.code_growth
          let const.code_growth = growth
          let const.code_freq = resonance
          let const.code_conductance = conductance_at
        end
        let const.resonances = const.resonances + 1
      end
      let const.point = const.point + 1
    end
    if const.resonances < 1
      let code_growth = code_shows_no_resonance
      quit 1
    end
    let adm_\{$band\}_code\{$code\}_freq_mhz = const.code_freq/1e6
    let adm_\{$band\}_code\{$code\}_g_us = const.code_conductance*1e6
    let adm_\{$band\}_code\{$code\}_growth_db = const.code_growth
    print adm_\{$band\}_code\{$code\}_freq_mhz adm_\{$band\}_code\{$code\}_g_us adm_\{$band\}_code\{$code\}_growth_db
    if const.worst_code < 0 | const.code_growth > const.worst_growth
      let const.worst_growth = const.code_growth
      let const.worst_code = $code
    end
  end

  * WORST CODE OF THE BAND
  * The margin is taken to the row stable (at most -20 dB).
  let stab_worst_code_\{$band\} = const.worst_code
  let stab_margin_\{$band\}_db = -20 - const.worst_growth
  print stab_worst_code_\{$band\} stab_margin_\{$band\}_db

  * KICK AT THE WORST CODE
  * The transient starts from the operating point, and the ring before the kick shows that it stays there.
  * Amplitudes are peak to peak, so an offset between the outputs does not count.
  alterparam trim_code = $&const.worst_code
  reset
  tran $&ring_step $&late_stop 0 $&ring_step
  let ring = v(out_p) - v(out_n)
  meas tran ring_before pp ring from=0 to=$&tkick
  meas tran ring_early pp ring from=$&early_start to=$&early_stop
  meas tran ring_late pp ring from=$&late_start to=$&late_stop
  if ring_early < 1e-6
    let growth = kick_left_no_ring
    quit 1
  end
  let growth = db(ring_late/ring_early)
  if const.kicked = 0 | growth > const.worst_kick
    let const.worst_kick = growth
  end
  let const.kicked = const.kicked + 1
  let kick_code_\{$band\} = const.worst_code
  let ring_\{$band\}_before_uv = ring_before*1e6
  let ring_\{$band\}_early_uv = ring_early*1e6
  let ring_\{$band\}_late_uv = ring_late*1e6
  let growth_\{$band\}_db = growth
  print kick_code_\{$band\} ring_\{$band\}_before_uv ring_\{$band\}_early_uv ring_\{$band\}_late_uv growth_\{$band\}_db
end

* WORST KICK
if const.kicked < 3
  let growth_db = stab_missed_a_band
else
  let growth_db = const.worst_kick
end
print growth_db
.endc
"}
C {vsource.sym} 2600 -600 0 0 {name=Vdd value=\{vdd\}}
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
C {ind.sym} 3440 -600 0 0 {name=LTN value=\{ltank\} m=1}
C {lab_pin.sym} 3440 -630 0 1 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3440 -570 0 1 {name=l14 sig_type=std_logic lab=tank_n}
C {res.sym} 3580 -600 0 0 {name=RTN value=\{rtank\} m=1}
C {lab_pin.sym} 3580 -630 0 1 {name=l15 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3580 -570 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {capa.sym} 2600 -440 0 0 {name=CEN1 value=\{cend\} m=1}
C {lab_pin.sym} 2600 -470 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2600 -410 0 1 {name=l18 sig_type=std_logic lab=0}
C {capa.sym} 2740 -440 0 0 {name=CEN2 value=\{cend\} m=1}
C {lab_pin.sym} 2740 -470 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -410 0 1 {name=l20 sig_type=std_logic lab=0}
C {ind.sym} 3020 -440 0 0 {name=LCP value=\{lchoke\} m=1}
C {lab_pin.sym} 3020 -470 0 1 {name=l23 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3020 -410 0 1 {name=l24 sig_type=std_logic lab=choke_p}
C {res.sym} 3160 -440 0 0 {name=RCP value=\{rchoke\} m=1}
C {lab_pin.sym} 3160 -470 0 1 {name=l25 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3160 -410 0 1 {name=l26 sig_type=std_logic lab=choke_p}
C {capa.sym} 3300 -440 0 0 {name=CCP value=\{cchoke\} m=1}
C {lab_pin.sym} 3300 -470 0 1 {name=l27 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3300 -410 0 1 {name=l28 sig_type=std_logic lab=choke_p}
C {res.sym} 3440 -440 0 0 {name=RDP value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 3440 -470 0 1 {name=l29 sig_type=std_logic lab=choke_p}
C {lab_pin.sym} 3440 -410 0 1 {name=l30 sig_type=std_logic lab=0}
C {ind.sym} 3580 -440 0 0 {name=LCN value=\{lchoke\} m=1}
C {lab_pin.sym} 3580 -470 0 1 {name=l31 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3580 -410 0 1 {name=l32 sig_type=std_logic lab=choke_n}
C {res.sym} 2600 -280 0 0 {name=RCN value=\{rchoke\} m=1}
C {lab_pin.sym} 2600 -310 0 1 {name=l33 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2600 -250 0 1 {name=l34 sig_type=std_logic lab=choke_n}
C {capa.sym} 2740 -280 0 0 {name=CCN value=\{cchoke\} m=1}
C {lab_pin.sym} 2740 -310 0 1 {name=l35 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2740 -250 0 1 {name=l36 sig_type=std_logic lab=choke_n}
C {res.sym} 2880 -280 0 0 {name=RDN value=\{choke_rdc_ohm\} m=1}
C {lab_pin.sym} 2880 -310 0 1 {name=l37 sig_type=std_logic lab=choke_n}
C {lab_pin.sym} 2880 -250 0 1 {name=l38 sig_type=std_logic lab=0}
C {isource.sym} 3160 -280 0 0 {name=Ikick value="dc 0 ac 1 pulse(0 \{ikick\} \{tkick\} 10p 10p 80p 1)"}
C {lab_pin.sym} 3160 -310 0 1 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3160 -250 0 1 {name=l42 sig_type=std_logic lab=out_p}
C {vsource.sym} 3580 -280 0 0 {name=Vband0 value=\{level_band0\}}
C {lab_pin.sym} 3580 -310 0 1 {name=l47 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3580 -250 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} 2600 -120 0 0 {name=Vband1 value=\{level_band1\}}
C {lab_pin.sym} 2600 -150 0 1 {name=l49 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2600 -90 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} 2740 -120 0 0 {name=Vtrim0 value=\{level_trim0\}}
C {lab_pin.sym} 2740 -150 0 1 {name=l51 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2740 -90 0 1 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} 2880 -120 0 0 {name=Vtrim1 value=\{level_trim1\}}
C {lab_pin.sym} 2880 -150 0 1 {name=l53 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2880 -90 0 1 {name=l54 sig_type=std_logic lab=0}
C {vsource.sym} 3020 -120 0 0 {name=Vtrim2 value=\{level_trim2\}}
C {lab_pin.sym} 3020 -150 0 1 {name=l55 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3020 -90 0 1 {name=l56 sig_type=std_logic lab=0}
C {vsource.sym} 3160 -120 0 0 {name=Vtrim3 value=\{level_trim3\}}
C {lab_pin.sym} 3160 -150 0 1 {name=l57 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3160 -90 0 1 {name=l58 sig_type=std_logic lab=0}
C {vsource.sym} 3300 -120 0 0 {name=Vlg value=\{level_lg\}}
C {lab_pin.sym} 3300 -150 0 1 {name=l59 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3300 -90 0 1 {name=l60 sig_type=std_logic lab=0}
C {vsource.sym} 3440 -120 0 0 {name=Vatt value=\{level_att\}}
C {lab_pin.sym} 3440 -150 0 1 {name=l61 sig_type=std_logic lab=att}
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
