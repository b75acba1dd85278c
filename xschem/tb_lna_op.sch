v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {op: supply current and bias nodes of lna in each band, high and low gain, trim code 0} 100 -760 0 0 0.4 0.4 {}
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
"}
C {code_shown.sym} 1300 -700 0 0 {name=CONTROL only_toplevel=false
value="
.control
* Made before the first analysis, these vectors sit in the const plot and outlive the plot of each run.
let band_index = 0
let supply_hi = vector(3)
let supply_lo = vector(3)

* The trim bank sits on the tank nodes only, so code 0 serves every band.
foreach band 18 21 24
  let const.band_index = ($band - 18)/3
  alterparam band_code = $&const.band_index
  foreach low 0 1
    set mode = hi
    if $low > 0
      set mode = lo
    end
    alterparam lg_on = $low
    alterparam att_on = $low
    reset
    op

    * SUPPLY CURRENT AND BIAS NODES
    * Vdd feeds the block and the tank inductors alike. start is the gate of the start-up device,
    * which must sit near vss once the reference runs.
    let idd_\{$band\}_\{$mode\}_ma = -vdd#branch*1000
    let vg1_\{$band\}_\{$mode\}_v = v(x1.vg1)
    let vg1b_\{$band\}_\{$mode\}_v = v(x1.vg1b)
    let vbp_\{$band\}_\{$mode\}_v = v(x1.vbp)
    let start_\{$band\}_\{$mode\}_v = v(x1.x2.start)
    print idd_\{$band\}_\{$mode\}_ma vg1_\{$band\}_\{$mode\}_v vg1b_\{$band\}_\{$mode\}_v vbp_\{$band\}_\{$mode\}_v
    print start_\{$band\}_\{$mode\}_v
    let const.supply_\{$mode\}[const.band_index] = idd_\{$band\}_\{$mode\}_ma
  end
end

* LARGEST OVER THE BANDS
let idd_hi_ma = vecmax(const.supply_hi)
let idd_lo_ma = vecmax(const.supply_lo)
print idd_hi_ma idd_lo_ma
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
C {vsource.sym} 2880 -280 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50"}
C {lab_pin.sym} 2880 -310 0 1 {name=l37 sig_type=std_logic lab=port_p}
C {lab_pin.sym} 2880 -250 0 1 {name=l38 sig_type=std_logic lab=0}
C {capa.sym} 3020 -280 0 0 {name=CBN value=100p m=1}
C {lab_pin.sym} 3020 -310 0 1 {name=l39 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3020 -250 0 1 {name=l40 sig_type=std_logic lab=in_n}
C {vsource.sym} 3160 -280 0 0 {name=V2 value="dc 0 ac 1 180 portnum 2 z0 50"}
C {lab_pin.sym} 3160 -310 0 1 {name=l41 sig_type=std_logic lab=port_n}
C {lab_pin.sym} 3160 -250 0 1 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} 3300 -280 0 0 {name=Vband0 value=\{level_band0\}}
C {lab_pin.sym} 3300 -310 0 1 {name=l43 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3300 -250 0 1 {name=l44 sig_type=std_logic lab=0}
C {vsource.sym} 3440 -280 0 0 {name=Vband1 value=\{level_band1\}}
C {lab_pin.sym} 3440 -310 0 1 {name=l45 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3440 -250 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} 3580 -280 0 0 {name=Vtrim0 value=\{level_trim0\}}
C {lab_pin.sym} 3580 -310 0 1 {name=l47 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3580 -250 0 1 {name=l48 sig_type=std_logic lab=0}
C {vsource.sym} 2600 -120 0 0 {name=Vtrim1 value=\{level_trim1\}}
C {lab_pin.sym} 2600 -150 0 1 {name=l49 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2600 -90 0 1 {name=l50 sig_type=std_logic lab=0}
C {vsource.sym} 2740 -120 0 0 {name=Vtrim2 value=\{level_trim2\}}
C {lab_pin.sym} 2740 -150 0 1 {name=l51 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2740 -90 0 1 {name=l52 sig_type=std_logic lab=0}
C {vsource.sym} 2880 -120 0 0 {name=Vtrim3 value=\{level_trim3\}}
C {lab_pin.sym} 2880 -150 0 1 {name=l53 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2880 -90 0 1 {name=l54 sig_type=std_logic lab=0}
C {vsource.sym} 3020 -120 0 0 {name=Vlg value=\{level_lg\}}
C {lab_pin.sym} 3020 -150 0 1 {name=l55 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3020 -90 0 1 {name=l56 sig_type=std_logic lab=0}
C {vsource.sym} 3160 -120 0 0 {name=Vatt value=\{level_att\}}
C {lab_pin.sym} 3160 -150 0 1 {name=l57 sig_type=std_logic lab=att}
C {lab_pin.sym} 3160 -90 0 1 {name=l58 sig_type=std_logic lab=0}
C {lna.sym} 4000 -200 0 0 {name=x1}
C {lab_pin.sym} 3880 -400 0 0 {name=l59 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 3880 -360 0 0 {name=l60 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 3880 -320 0 0 {name=l61 sig_type=std_logic lab=band0}
C {lab_pin.sym} 3880 -280 0 0 {name=l62 sig_type=std_logic lab=band1}
C {lab_pin.sym} 3880 -240 0 0 {name=l63 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3880 -200 0 0 {name=l64 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3880 -160 0 0 {name=l65 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3880 -120 0 0 {name=l66 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3880 -80 0 0 {name=l67 sig_type=std_logic lab=lg}
C {lab_pin.sym} 3880 -40 0 0 {name=l68 sig_type=std_logic lab=att}
C {lab_pin.sym} 4120 -400 0 1 {name=l69 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4120 -360 0 1 {name=l70 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4000 -460 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 60 0 1 {name=l72 sig_type=std_logic lab=0}
