v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna: lna_core with its bias generator (lna_bias) and its tank banks and load shunt (lna_banks)} 40 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -200 -1200 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -1170 0 0 {name=p2 lab=in_n}
C {iopin.sym} -200 -1140 0 0 {name=p3 lab=out_p}
C {iopin.sym} -200 -1110 0 0 {name=p4 lab=out_n}
C {ipin.sym} -200 -1080 0 0 {name=p5 lab=band0}
C {ipin.sym} -200 -1050 0 0 {name=p6 lab=band1}
C {ipin.sym} -200 -1020 0 0 {name=p7 lab=trim0}
C {ipin.sym} -200 -990 0 0 {name=p8 lab=trim1}
C {ipin.sym} -200 -960 0 0 {name=p9 lab=trim2}
C {ipin.sym} -200 -930 0 0 {name=p10 lab=trim3}
C {ipin.sym} -200 -900 0 0 {name=p11 lab=lg}
C {ipin.sym} -200 -870 0 0 {name=p12 lab=att}
C {iopin.sym} -200 -840 0 0 {name=p13 lab=vdd}
C {iopin.sym} -200 -810 0 0 {name=p14 lab=vss}
C {lna_core.sym} 400 -600 0 0 {name=x1}
C {lab_pin.sym} 300 -680 0 0 {name=lx1_in_p lab=in_p}
C {lab_pin.sym} 300 -640 0 0 {name=lx1_in_n lab=in_n}
C {lab_pin.sym} 300 -600 0 0 {name=lx1_vg1 lab=vg1}
C {lab_pin.sym} 300 -560 0 0 {name=lx1_vg1b lab=vg1b}
C {lab_pin.sym} 300 -520 0 0 {name=lx1_vbp lab=vbp}
C {lab_pin.sym} 500 -680 0 1 {name=lx1_out_p lab=out_p}
C {lab_pin.sym} 500 -640 0 1 {name=lx1_out_n lab=out_n}
C {lab_pin.sym} 400 -720 0 1 {name=lx1_vdd lab=vdd}
C {lab_pin.sym} 400 -480 0 1 {name=lx1_vss lab=vss}
C {lna_bias.sym} 400 -200 0 0 {name=x2}
C {lab_pin.sym} 300 -260 0 0 {name=lx2_lg lab=lg}
C {lab_pin.sym} 300 -220 0 0 {name=lx2_band0 lab=band0}
C {lab_pin.sym} 300 -180 0 0 {name=lx2_band1 lab=band1}
C {lab_pin.sym} 500 -260 0 1 {name=lx2_vg1 lab=vg1}
C {lab_pin.sym} 500 -220 0 1 {name=lx2_vg1b lab=vg1b}
C {lab_pin.sym} 500 -180 0 1 {name=lx2_vbp lab=vbp}
C {lab_pin.sym} 400 -320 0 1 {name=lx2_vdd lab=vdd}
C {lab_pin.sym} 400 -80 0 1 {name=lx2_vss lab=vss}
C {lna_banks.sym} 900 -600 0 0 {name=x3}
C {lab_pin.sym} 800 -740 0 0 {name=lx3_band0 lab=band0}
C {lab_pin.sym} 800 -700 0 0 {name=lx3_band1 lab=band1}
C {lab_pin.sym} 800 -660 0 0 {name=lx3_trim0 lab=trim0}
C {lab_pin.sym} 800 -620 0 0 {name=lx3_trim1 lab=trim1}
C {lab_pin.sym} 800 -580 0 0 {name=lx3_trim2 lab=trim2}
C {lab_pin.sym} 800 -540 0 0 {name=lx3_trim3 lab=trim3}
C {lab_pin.sym} 800 -500 0 0 {name=lx3_att lab=att}
C {lab_pin.sym} 1000 -740 0 1 {name=lx3_out_p lab=out_p}
C {lab_pin.sym} 1000 -700 0 1 {name=lx3_out_n lab=out_n}
C {lab_pin.sym} 900 -800 0 1 {name=lx3_vdd lab=vdd}
C {lab_pin.sym} 900 -400 0 1 {name=lx3_vss lab=vss}
