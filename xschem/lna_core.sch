v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: common-gate pair M1A/M1B per side, cross-coupled PMOS feedback M2 with CC and RB, neutralisation CN from each input to the opposite output; device sizes written by codtank annotate} 40 -720 0 0 0.4 0.4 {}
C {ipin.sym} 60 -620 0 0 {name=p1 lab=in_p}
C {ipin.sym} 60 -590 0 0 {name=p2 lab=in_n}
C {iopin.sym} 60 -560 0 0 {name=p3 lab=out_p}
C {iopin.sym} 60 -530 0 0 {name=p4 lab=out_n}
C {ipin.sym} 60 -500 0 0 {name=p5 lab=vg1}
C {ipin.sym} 60 -470 0 0 {name=p6 lab=vg1b}
C {ipin.sym} 60 -440 0 0 {name=p7 lab=vbp}
C {iopin.sym} 60 -410 0 0 {name=p8 lab=vdd}
C {iopin.sym} 60 -380 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M1A_p l=0.15u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 280 -300 0 0 {name=l2 lab=vg1}
C {lab_pin.sym} 320 -270 0 1 {name=l3 lab=in_p}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=M1B_p l=0.15u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 440 -300 0 0 {name=l6 lab=vg1b}
C {lab_pin.sym} 480 -270 0 1 {name=l7 lab=in_p}
C {lab_pin.sym} 480 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=M1B_n l=0.15u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -330 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 600 -300 0 0 {name=l10 lab=vg1b}
C {lab_pin.sym} 640 -270 0 1 {name=l11 lab=in_n}
C {lab_pin.sym} 640 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M1A_n l=0.15u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 760 -300 0 0 {name=l14 lab=vg1}
C {lab_pin.sym} 800 -270 0 1 {name=l15 lab=in_n}
C {lab_pin.sym} 800 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M2_p l=0.26u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=l18 lab=gate_p}
C {lab_pin.sym} 320 -90 0 1 {name=l19 lab=in_n}
C {lab_pin.sym} 320 -120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -120 0 0 {name=M2_n l=0.26u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 440 -120 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 480 -90 0 1 {name=l23 lab=in_p}
C {lab_pin.sym} 480 -120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 620 -120 0 0 {name=CC_p model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} 620 -90 0 1 {name=l26 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 720 -120 0 0 {name=CC_n model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 720 -90 0 1 {name=l28 lab=gate_n}
C {sg13g2_pr/rppd.sym} 820 -120 0 0 {name=RB_p w=0.5e-6 l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -150 0 1 {name=l29 lab=gate_p}
C {lab_pin.sym} 820 -90 0 1 {name=l30 lab=vbp}
C {sg13g2_pr/rppd.sym} 920 -120 0 0 {name=RB_n w=0.5e-6 l=14.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -150 0 1 {name=l31 lab=gate_n}
C {lab_pin.sym} 920 -90 0 1 {name=l32 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1020 -120 0 0 {name=CN_p model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l33 lab=in_p}
C {lab_pin.sym} 1020 -90 0 1 {name=l34 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 1120 -120 0 0 {name=CN_n model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l35 lab=in_n}
C {lab_pin.sym} 1120 -90 0 1 {name=l36 lab=out_p}
