v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_banks: fixed tank capacitor C0, band bank, trim bank, load shunt RL and the logic of band and att; device sizes written by codtank annotate} 40 -1300 0 0 0.4 0.4 {}
T {C0} 1000 -380 0 0 0.3 0.3 {}
T {BAND BANK AND TRIM BANK} 40 -180 0 0 0.3 0.3 {}
T {LOAD SHUNT} 40 1020 0 0 0.3 0.3 {}
T {CONTROL LOGIC} 40 1220 0 0 0.3 0.3 {}
C {iopin.sym} -200 -1200 0 0 {name=p1 lab=out_p}
C {iopin.sym} -200 -1170 0 0 {name=p2 lab=out_n}
C {ipin.sym} -200 -1140 0 0 {name=p3 lab=band0}
C {ipin.sym} -200 -1110 0 0 {name=p4 lab=band1}
C {ipin.sym} -200 -1080 0 0 {name=p5 lab=trim0}
C {ipin.sym} -200 -1050 0 0 {name=p6 lab=trim1}
C {ipin.sym} -200 -1020 0 0 {name=p7 lab=trim2}
C {ipin.sym} -200 -990 0 0 {name=p8 lab=trim3}
C {ipin.sym} -200 -960 0 0 {name=p9 lab=att}
C {iopin.sym} -200 -930 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -900 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -300 0 0 {name=C0_p model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=lC0_p_t lab=out_p}
C {lab_pin.sym} 1060 -270 0 1 {name=lC0_p_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -300 0 0 {name=C0_n model=cap_cmim w=6.1u l=6.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=lC0_n_t lab=out_n}
C {lab_pin.sym} 1220 -270 0 1 {name=lC0_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=CB_LOW_p model=cap_cmim w=16.8u l=16.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=lCB_LOW_p_t lab=out_p}
C {lab_pin.sym} 100 -70 0 1 {name=lCB_LOW_p_b lab=plate_low_p}
C {sg13g2_pr/cap_cmim.sym} 260 -100 0 0 {name=CB_LOW_n model=cap_cmim w=16.8u l=16.8u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=lCB_LOW_n_t lab=out_n}
C {lab_pin.sym} 260 -70 0 1 {name=lCB_LOW_n_b lab=plate_low_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=MS_LOW l=0.13u w=62.87u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=lMS_LOW_d lab=plate_low_p}
C {lab_pin.sym} 400 -100 0 0 {name=lMS_LOW_g lab=bank_low}
C {lab_pin.sym} 440 -70 0 1 {name=lMS_LOW_s lab=plate_low_n}
C {lab_pin.sym} 440 -100 0 1 {name=lMS_LOW_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=MD_LOW_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=lMD_LOW_p_d lab=plate_low_p}
C {lab_pin.sym} 560 -100 0 0 {name=lMD_LOW_p_g lab=bank_low}
C {lab_pin.sym} 600 -70 0 1 {name=lMD_LOW_p_s lab=vss}
C {lab_pin.sym} 600 -100 0 1 {name=lMD_LOW_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=MD_LOW_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -130 0 1 {name=lMD_LOW_n_d lab=plate_low_n}
C {lab_pin.sym} 720 -100 0 0 {name=lMD_LOW_n_g lab=bank_low}
C {lab_pin.sym} 760 -70 0 1 {name=lMD_LOW_n_s lab=vss}
C {lab_pin.sym} 760 -100 0 1 {name=lMD_LOW_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CB_18_p model=cap_cmim w=20.4u l=20.4u m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=lCB_18_p_t lab=out_p}
C {lab_pin.sym} 100 130 0 1 {name=lCB_18_p_b lab=plate_18_p}
C {sg13g2_pr/cap_cmim.sym} 260 100 0 0 {name=CB_18_n model=cap_cmim w=20.4u l=20.4u m=1 spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=lCB_18_n_t lab=out_n}
C {lab_pin.sym} 260 130 0 1 {name=lCB_18_n_b lab=plate_18_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MS_18 l=0.13u w=92.6u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=lMS_18_d lab=plate_18_p}
C {lab_pin.sym} 400 100 0 0 {name=lMS_18_g lab=bank_18}
C {lab_pin.sym} 440 130 0 1 {name=lMS_18_s lab=plate_18_n}
C {lab_pin.sym} 440 100 0 1 {name=lMS_18_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MD_18_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=lMD_18_p_d lab=plate_18_p}
C {lab_pin.sym} 560 100 0 0 {name=lMD_18_p_g lab=bank_18}
C {lab_pin.sym} 600 130 0 1 {name=lMD_18_p_s lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=lMD_18_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MD_18_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=lMD_18_n_d lab=plate_18_n}
C {lab_pin.sym} 720 100 0 0 {name=lMD_18_n_g lab=bank_18}
C {lab_pin.sym} 760 130 0 1 {name=lMD_18_n_s lab=vss}
C {lab_pin.sym} 760 100 0 1 {name=lMD_18_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CB_T0_p model=cap_cmim w=5.4u l=5.4u m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=lCB_T0_p_t lab=out_p}
C {lab_pin.sym} 100 330 0 1 {name=lCB_T0_p_b lab=plate_t0_p}
C {sg13g2_pr/cap_cmim.sym} 260 300 0 0 {name=CB_T0_n model=cap_cmim w=5.4u l=5.4u m=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=lCB_T0_n_t lab=out_n}
C {lab_pin.sym} 260 330 0 1 {name=lCB_T0_n_b lab=plate_t0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MS_T0 l=0.13u w=6.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=lMS_T0_d lab=plate_t0_p}
C {lab_pin.sym} 400 300 0 0 {name=lMS_T0_g lab=trim0}
C {lab_pin.sym} 440 330 0 1 {name=lMS_T0_s lab=plate_t0_n}
C {lab_pin.sym} 440 300 0 1 {name=lMS_T0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=MD_T0_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=lMD_T0_p_d lab=plate_t0_p}
C {lab_pin.sym} 560 300 0 0 {name=lMD_T0_p_g lab=trim0}
C {lab_pin.sym} 600 330 0 1 {name=lMD_T0_p_s lab=vss}
C {lab_pin.sym} 600 300 0 1 {name=lMD_T0_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=MD_T0_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 270 0 1 {name=lMD_T0_n_d lab=plate_t0_n}
C {lab_pin.sym} 720 300 0 0 {name=lMD_T0_n_g lab=trim0}
C {lab_pin.sym} 760 330 0 1 {name=lMD_T0_n_s lab=vss}
C {lab_pin.sym} 760 300 0 1 {name=lMD_T0_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 500 0 0 {name=CB_T1_p model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 1 {name=lCB_T1_p_t lab=out_p}
C {lab_pin.sym} 100 530 0 1 {name=lCB_T1_p_b lab=plate_t1_p}
C {sg13g2_pr/cap_cmim.sym} 260 500 0 0 {name=CB_T1_n model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 470 0 1 {name=lCB_T1_n_t lab=out_n}
C {lab_pin.sym} 260 530 0 1 {name=lCB_T1_n_b lab=plate_t1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=MS_T1 l=0.13u w=12.63u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=lMS_T1_d lab=plate_t1_p}
C {lab_pin.sym} 400 500 0 0 {name=lMS_T1_g lab=trim1}
C {lab_pin.sym} 440 530 0 1 {name=lMS_T1_s lab=plate_t1_n}
C {lab_pin.sym} 440 500 0 1 {name=lMS_T1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=MD_T1_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=lMD_T1_p_d lab=plate_t1_p}
C {lab_pin.sym} 560 500 0 0 {name=lMD_T1_p_g lab=trim1}
C {lab_pin.sym} 600 530 0 1 {name=lMD_T1_p_s lab=vss}
C {lab_pin.sym} 600 500 0 1 {name=lMD_T1_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 500 0 0 {name=MD_T1_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 470 0 1 {name=lMD_T1_n_d lab=plate_t1_n}
C {lab_pin.sym} 720 500 0 0 {name=lMD_T1_n_g lab=trim1}
C {lab_pin.sym} 760 530 0 1 {name=lMD_T1_n_s lab=vss}
C {lab_pin.sym} 760 500 0 1 {name=lMD_T1_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 700 0 0 {name=CB_T2_p model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {lab_pin.sym} 100 670 0 1 {name=lCB_T2_p_t lab=out_p}
C {lab_pin.sym} 100 730 0 1 {name=lCB_T2_p_b lab=plate_t2_p}
C {sg13g2_pr/cap_cmim.sym} 260 700 0 0 {name=CB_T2_n model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=lCB_T2_n_t lab=out_n}
C {lab_pin.sym} 260 730 0 1 {name=lCB_T2_n_b lab=plate_t2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 700 0 0 {name=MS_T2 l=0.13u w=25.12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=lMS_T2_d lab=plate_t2_p}
C {lab_pin.sym} 400 700 0 0 {name=lMS_T2_g lab=trim2}
C {lab_pin.sym} 440 730 0 1 {name=lMS_T2_s lab=plate_t2_n}
C {lab_pin.sym} 440 700 0 1 {name=lMS_T2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 700 0 0 {name=MD_T2_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=lMD_T2_p_d lab=plate_t2_p}
C {lab_pin.sym} 560 700 0 0 {name=lMD_T2_p_g lab=trim2}
C {lab_pin.sym} 600 730 0 1 {name=lMD_T2_p_s lab=vss}
C {lab_pin.sym} 600 700 0 1 {name=lMD_T2_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 700 0 0 {name=MD_T2_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 670 0 1 {name=lMD_T2_n_d lab=plate_t2_n}
C {lab_pin.sym} 720 700 0 0 {name=lMD_T2_n_g lab=trim2}
C {lab_pin.sym} 760 730 0 1 {name=lMD_T2_n_s lab=vss}
C {lab_pin.sym} 760 700 0 1 {name=lMD_T2_n_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=CB_T3_p model=cap_cmim w=14.9u l=14.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 1 {name=lCB_T3_p_t lab=out_p}
C {lab_pin.sym} 100 930 0 1 {name=lCB_T3_p_b lab=plate_t3_p}
C {sg13g2_pr/cap_cmim.sym} 260 900 0 0 {name=CB_T3_n model=cap_cmim w=14.9u l=14.9u m=1 spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=lCB_T3_n_t lab=out_n}
C {lab_pin.sym} 260 930 0 1 {name=lCB_T3_n_b lab=plate_t3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 900 0 0 {name=MS_T3 l=0.13u w=49.49u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=lMS_T3_d lab=plate_t3_p}
C {lab_pin.sym} 400 900 0 0 {name=lMS_T3_g lab=trim3}
C {lab_pin.sym} 440 930 0 1 {name=lMS_T3_s lab=plate_t3_n}
C {lab_pin.sym} 440 900 0 1 {name=lMS_T3_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 900 0 0 {name=MD_T3_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=lMD_T3_p_d lab=plate_t3_p}
C {lab_pin.sym} 560 900 0 0 {name=lMD_T3_p_g lab=trim3}
C {lab_pin.sym} 600 930 0 1 {name=lMD_T3_p_s lab=vss}
C {lab_pin.sym} 600 900 0 1 {name=lMD_T3_p_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 900 0 0 {name=MD_T3_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 870 0 1 {name=lMD_T3_n_d lab=plate_t3_n}
C {lab_pin.sym} 720 900 0 0 {name=lMD_T3_n_g lab=trim3}
C {lab_pin.sym} 760 930 0 1 {name=lMD_T3_n_s lab=vss}
C {lab_pin.sym} 760 900 0 1 {name=lMD_T3_n_b lab=vss}
C {sg13g2_pr/rppd.sym} 100 1100 0 0 {name=RL_p w=1e-6 l=3.43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 1 {name=lRL_p_p lab=out_p}
C {lab_pin.sym} 100 1130 0 1 {name=lRL_p_m lab=rl_p}
C {sg13g2_pr/rppd.sym} 260 1100 0 0 {name=RL_n w=1e-6 l=3.43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1070 0 1 {name=lRL_n_p lab=out_n}
C {lab_pin.sym} 260 1130 0 1 {name=lRL_n_m lab=rl_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MP_RL l=0.13u w=12.91u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=lMP_RL_s lab=rl_p}
C {lab_pin.sym} 400 1100 0 0 {name=lMP_RL_g lab=attb}
C {lab_pin.sym} 440 1130 0 1 {name=lMP_RL_d lab=rl_n}
C {lab_pin.sym} 440 1100 0 1 {name=lMP_RL_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MN_INV_ATT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=lMN_INV_ATT_d lab=attb}
C {lab_pin.sym} 400 1300 0 0 {name=lMN_INV_ATT_g lab=att}
C {lab_pin.sym} 440 1330 0 1 {name=lMN_INV_ATT_s lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=lMN_INV_ATT_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1300 0 0 {name=MP_INV_ATT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=lMP_INV_ATT_s lab=vdd}
C {lab_pin.sym} 560 1300 0 0 {name=lMP_INV_ATT_g lab=att}
C {lab_pin.sym} 600 1330 0 1 {name=lMP_INV_ATT_d lab=attb}
C {lab_pin.sym} 600 1300 0 1 {name=lMP_INV_ATT_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1300 0 0 {name=MN_INV_BAND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1270 0 1 {name=lMN_INV_BAND_d lab=bank_low}
C {lab_pin.sym} 720 1300 0 0 {name=lMN_INV_BAND_g lab=band1}
C {lab_pin.sym} 760 1330 0 1 {name=lMN_INV_BAND_s lab=vss}
C {lab_pin.sym} 760 1300 0 1 {name=lMN_INV_BAND_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MP_INV_BAND l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=lMP_INV_BAND_s lab=vdd}
C {lab_pin.sym} 880 1300 0 0 {name=lMP_INV_BAND_g lab=band1}
C {lab_pin.sym} 920 1330 0 1 {name=lMP_INV_BAND_d lab=bank_low}
C {lab_pin.sym} 920 1300 0 1 {name=lMP_INV_BAND_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1500 0 0 {name=MP_B18_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=lMP_B18_0_s lab=vdd}
C {lab_pin.sym} 80 1500 0 0 {name=lMP_B18_0_g lab=band0}
C {lab_pin.sym} 120 1530 0 1 {name=lMP_B18_0_d lab=b18_mid}
C {lab_pin.sym} 120 1500 0 1 {name=lMP_B18_0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1500 0 0 {name=MP_B18_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 1 {name=lMP_B18_1_s lab=b18_mid}
C {lab_pin.sym} 240 1500 0 0 {name=lMP_B18_1_g lab=band1}
C {lab_pin.sym} 280 1530 0 1 {name=lMP_B18_1_d lab=bank_18}
C {lab_pin.sym} 280 1500 0 1 {name=lMP_B18_1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1500 0 0 {name=MN_B18_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 1 {name=lMN_B18_0_d lab=bank_18}
C {lab_pin.sym} 400 1500 0 0 {name=lMN_B18_0_g lab=band0}
C {lab_pin.sym} 440 1530 0 1 {name=lMN_B18_0_s lab=vss}
C {lab_pin.sym} 440 1500 0 1 {name=lMN_B18_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1500 0 0 {name=MN_B18_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=lMN_B18_1_d lab=bank_18}
C {lab_pin.sym} 560 1500 0 0 {name=lMN_B18_1_g lab=band1}
C {lab_pin.sym} 600 1530 0 1 {name=lMN_B18_1_s lab=vss}
C {lab_pin.sym} 600 1500 0 1 {name=lMN_B18_1_b lab=vss}
