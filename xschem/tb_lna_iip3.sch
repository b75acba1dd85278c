v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iip3: two tones 10 MHz apart at each band centre into lna, high gain, trim searched at the band centre at 27 C and 1.2 V and held at the corner, stated tank and choke} 100 -760 0 0 0.4 0.4 {}
C {code_shown.sym} 100 -700 0 0 {name=BENCH only_toplevel=false
value="
* STATED TANK AND CHOKE
* L and choke are the engine's values. The block brings its own bias, banks and switches.
.param ltank=3.6n lchoke=10n
.param rtank=\{6.283185307*2.1e9*ltank/tank_q\} cend=\{tank_cend_ff_per_nh*ltank*1e-6\}
.param rchoke=\{choke_q*6.283185307*2.1e9*lchoke\} cchoke=\{choke_cpar_ff*1e-15\}
* CONTROL LEVELS
* band_code 0, 1, 2 is the 1.8, 2.1, 2.4 GHz band, and trim0 is the least bit of trim_code.
.param band_code=1 trim_code=0 lg_on=0 att_on=0
.param level_band0=\{vdd*(band_code-2*floor(band_code/2))\} level_band1=\{vdd*floor(band_code/2)\}
.param level_trim0=\{vdd*(trim_code-2*floor(trim_code/2))\} level_trim1=\{vdd*(floor(trim_code/2)-2*floor(trim_code/4))\}
.param level_trim2=\{vdd*(floor(trim_code/4)-2*floor(trim_code/8))\} level_trim3=\{vdd*floor(trim_code/8)\}
.param level_lg=\{vdd*lg_on\} level_att=\{vdd*att_on\}
* TWO TONES
* Each tone is ptone_dbm available from the 100 ohm differential source, whose EMF drive peaks at vtone.
* The control block sets f1 and f2 of each band, 10 MHz apart as in the rows iip3_18_hi to iip3_24_hi.
.param f1=2.14e9 f2=2.15e9 ptone_dbm=-35 ptone_low_dbm=-40
* level_count 1 runs the tones at ptone_dbm alone, as signoff does; 2 adds ptone_low_dbm for the slope of the
* products, as the study of the slope does (signoff sim --at level_count=2).
.param level_count=1
.param vtone=\{sqrt(800*1e-3*10**(ptone_dbm/10))\}
* TRANSIENT
* The window holds whole cycles of the tones and of both third-order products (10 MHz grid).
* Three windows of 100 ns make the run, so each band steps at the largest step at which halving it moves its
* figure by no more than 0.2 dB. On the extracted block (signoff sim outside CI), 25 ps against 12.5 ps moves
* the 1.8 and 2.1 GHz bands by 0.03 and 0.13 dB at tt and by 0.03 and 0.04 dB at ff_cold, so they step at
* tran_step_lower_bands = 25 ps. It moves the 2.4 GHz band by 0.23 dB at tt, so that band steps at
* tran_step = 16 ps, where halving moves it by 0.16 dB.
.param tran_step=16p window_start=20n window=100n
.param tran_step_lower_bands=25p
* At the default reltol of 1e-3 the bias nodes drift while the tones run and IIP3 reads 1 to 2 dB low.
* trtol=700 gives back the truncation-error bound of the default reltol, so that the simulator keeps to tran_step.
.option klu reltol=1e-5 trtol=700
"}
C {code_shown.sym} 1300 -700 0 0 {name=CONTROL only_toplevel=false
value="
* CORNER'S TEMPERATURE AND SUPPLY
* The trim is chosen at 27 C and 1.2 V and then held at the corner's own temperature and supply (SR3).
* BTEMP reads the temperature of the run, which the control block cannot read otherwise.
BTEMP corner_temp 0 V=temper
RTEMP corner_temp 0 1k
.csparam corner_vdd=\{vdd\}
.csparam f1=\{f1\}
.csparam f2=\{f2\}
.csparam ptone_dbm=\{ptone_dbm\}
.csparam ptone_low_dbm=\{ptone_low_dbm\}
.csparam level_count=\{level_count\}
.csparam tran_step=\{tran_step\}
.csparam tran_step_lower_bands=\{tran_step_lower_bands\}
.csparam window_start=\{window_start\}
.csparam window=\{window\}
.control
* RECORDS
* print and wrdata write numdgt digits, and the check of whole cycles needs more than the default six.
set numdgt=10
set wr_singlescale
set wr_vecnames
set appendwrite

* Made before the first analysis, these vectors sit in the const plot and outlive the plot of each run.
* .csparam is read again at each reset, so the corner's supply and the first tone level are kept in vectors of their own.
let corner_temp = 0
let supply = corner_vdd
let ptone_first = ptone_dbm
let levels_run = level_count
let tran_stop = window_start + window
* tran_step is read again at each reset, so both steps are kept in vectors of their own.
let step_24 = tran_step
let step_lower_bands = tran_step_lower_bands
let band_index = 0
* A gain within trim_tie of the best is a tie: fresh extractions of lna move it by up to 4e-5.
let trim_tie = 1e-3
let best_gain = 0
let best_code = -1
let code = 0
let pin_level = 0
op
let const.corner_temp = v(corner_temp)

foreach band 18 21 24
  * BAND SETTING AND TONES
  let const.band_index = ($band - 18)/3
  alterparam band_code = $&const.band_index
  if $band = 18
    set centre = 1.84e9 tone_low = 1.84e9 tone_high = 1.85e9
  end
  if $band = 21
    set centre = 2.135e9 tone_low = 2.14e9 tone_high = 2.15e9
  end
  if $band = 24
    set centre = 2.44175e9 tone_low = 2.44e9 tone_high = 2.45e9
  end
  alterparam f1 = $tone_low
  alterparam f2 = $tone_high
  * The band's step reaches tran_step, and so the run and its record, at the reset before the tones.
  if $band = 24
    alterparam tran_step = $&const.step_24
  else
    alterparam tran_step = $&const.step_lower_bands
  end
  alterparam ptone_dbm = $&const.ptone_first

  * TRIM AT THE BAND CENTRE, AT 27 C AND 1.2 V
  * alter sets the trim pins to the levels of trim_code at 1.2 V without a reset, which reads the extracted
  * block again and takes about 1 s against 0.2 s for the .ac.
  * A code is taken only if it beats the best gain by more than trim_tie, so a tie keeps the lower code.
  * reset takes the temperature back to the deck's, so the option follows it.
  alterparam vdd = 1.2
  reset
  option temp = 27
  let const.best_gain = 0
  let const.best_code = -1
  let const.code = 0
  while const.code < 16
    let const.pin_level = 1.2*(const.code - 2*floor(const.code/2))
    alter @vtrim0[dc] = $&const.pin_level
    let const.pin_level = 1.2*(floor(const.code/2) - 2*floor(const.code/4))
    alter @vtrim1[dc] = $&const.pin_level
    let const.pin_level = 1.2*(floor(const.code/4) - 2*floor(const.code/8))
    alter @vtrim2[dc] = $&const.pin_level
    let const.pin_level = 1.2*floor(const.code/8)
    alter @vtrim3[dc] = $&const.pin_level
    ac lin 1 $centre $centre
    let gain = mag(v(out_p) - v(out_n))
    if gain > const.best_gain*(1 + const.trim_tie)
      let const.best_gain = gain
      let const.best_code = const.code
    end
    let const.code = const.code + 1
  end
  * No code with a gain leaves the search without a result, so the missing vector ends the run in an error
  * and quit stops it before any figure is printed.
  if const.best_code < 0
    let trim_\{$band\} = trim_search_found_no_gain
    quit 1
  end
  let trim_\{$band\} = const.best_code
  print trim_\{$band\}
  alterparam trim_code = $&const.best_code
  alterparam vdd = $&const.supply

  * TWO TONES AT THE HELD CODE, AND 5 DB LOWER FOR THE SLOPE WHERE level_count IS 2
  * The record keeps the number of simulator steps in the window. The post-processing refuses it unless every
  * step was tran_step, because linear resampling of uneven steps puts spurs next to the tones.
  foreach lower 0 1
    if $lower < const.levels_run
      set level = main
      if $lower > 0
        set level = low
        alterparam ptone_dbm = $&const.ptone_low_dbm
      end
      reset
      option temp = $&const.corner_temp
      tran $&const.tran_step $&const.tran_stop $&const.window_start $&const.tran_step
      let vout = v(out_p) - v(out_n)
      let steps_in_window = length(time) - 1
      let trim_code = const.best_code
      print f1 f2 ptone_dbm window_start window tran_step steps_in_window trim_code > iip3_\{$band\}_\{$level\}.txt
      linearize vout
      wrdata iip3_\{$band\}_\{$level\}.txt vout
    end
  end
end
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
C {lab_pin.sym} 2880 -250 0 1 {name=l38 sig_type=std_logic lab=emf_p}
C {capa.sym} 3020 -280 0 0 {name=CBN value=100p m=1}
C {lab_pin.sym} 3020 -310 0 1 {name=l39 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3020 -250 0 1 {name=l40 sig_type=std_logic lab=in_n}
C {res.sym} 3160 -280 0 0 {name=RSN value=50 m=1}
C {lab_pin.sym} 3160 -310 0 1 {name=l41 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3160 -250 0 1 {name=l42 sig_type=std_logic lab=emf_n}
C {vsource.sym} 3300 -280 0 0 {name=VT1 value="dc 0 sin(0 \{vtone\} \{f1\})"}
C {lab_pin.sym} 3300 -310 0 1 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3300 -250 0 1 {name=l44 sig_type=std_logic lab=tone_mid}
C {vsource.sym} 3440 -280 0 0 {name=VT2 value="dc 0 ac 1 sin(0 \{vtone\} \{f2\})"}
C {lab_pin.sym} 3440 -310 0 1 {name=l45 sig_type=std_logic lab=tone_mid}
C {lab_pin.sym} 3440 -250 0 1 {name=l46 sig_type=std_logic lab=0}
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
C {vcvs.sym} 2600 40 0 0 {name=EP value=0.5}
C {lab_pin.sym} 2600 10 0 1 {name=l63 sig_type=std_logic lab=emf_p}
C {lab_pin.sym} 2600 70 0 1 {name=l64 sig_type=std_logic lab=0}
C {lab_pin.sym} 2560 20 0 0 {name=l65 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2560 60 0 0 {name=l66 sig_type=std_logic lab=0}
C {vcvs.sym} 2800 40 0 0 {name=EN value=-0.5}
C {lab_pin.sym} 2800 10 0 1 {name=l67 sig_type=std_logic lab=emf_n}
C {lab_pin.sym} 2800 70 0 1 {name=l68 sig_type=std_logic lab=0}
C {lab_pin.sym} 2760 20 0 0 {name=l69 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2760 60 0 0 {name=l70 sig_type=std_logic lab=0}
C {lna.sym} 4000 -200 0 0 {name=x1}
C {lab_pin.sym} 3880 -400 0 0 {name=l71 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3880 -360 0 0 {name=l72 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3880 -320 0 0 {name=l73 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3880 -280 0 0 {name=l74 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3880 -240 0 0 {name=l75 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3880 -200 0 0 {name=l76 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3880 -160 0 0 {name=l77 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3880 -120 0 0 {name=l78 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3880 -80 0 0 {name=l79 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3880 -40 0 0 {name=l80 sig_type=std_logic lab=att}
C {lab_pin.sym} 4120 -400 0 1 {name=l81 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4120 -360 0 1 {name=l82 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4000 -460 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 60 0 1 {name=l84 sig_type=std_logic lab=0}
