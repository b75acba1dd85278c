v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: constant-gm reference with start-up, M1 and vbp replicas, band legs, gain-step and loop switches, isolation, decoupling and the logic of lg; device sizes written by codtank annotate} 40 -1300 0 0 0.4 0.4 {}
T {BIAS GENERATOR} 40 -1000 0 0 0.3 0.3 {}
T {BAND LEGS} 40 -580 0 0 0.3 0.3 {}
T {ISOLATION AND DECOUPLING} 40 -380 0 0 0.3 0.3 {}
T {CONTROL LOGIC} 40 1220 0 0 0.3 0.3 {}
C {ipin.sym} -200 -1200 0 0 {name=p1 lab=lg}
C {ipin.sym} -200 -1170 0 0 {name=p2 lab=band0}
C {ipin.sym} -200 -1140 0 0 {name=p3 lab=band1}
C {opin.sym} -200 -1110 0 0 {name=p4 lab=vg1}
C {opin.sym} -200 -1080 0 0 {name=p5 lab=vg1b}
C {opin.sym} -200 -1050 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 -1020 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -990 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=MP_A l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -930 0 1 {name=lMP_A_s lab=vdd}
C {lab_pin.sym} 80 -900 0 0 {name=lMP_A_g lab=ref_p}
C {lab_pin.sym} 120 -870 0 1 {name=lMP_A_d lab=ref_n}
C {lab_pin.sym} 120 -900 0 1 {name=lMP_A_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -900 0 0 {name=MP_B l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -930 0 1 {name=lMP_B_s lab=vdd}
C {lab_pin.sym} 240 -900 0 0 {name=lMP_B_g lab=ref_p}
C {lab_pin.sym} 280 -870 0 1 {name=lMP_B_d lab=ref_p}
C {lab_pin.sym} 280 -900 0 1 {name=lMP_B_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -900 0 0 {name=MP_R l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -930 0 1 {name=lMP_R_s lab=vdd}
C {lab_pin.sym} 400 -900 0 0 {name=lMP_R_g lab=ref_p}
C {lab_pin.sym} 440 -870 0 1 {name=lMP_R_d lab=vg1_rep}
C {lab_pin.sym} 440 -900 0 1 {name=lMP_R_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -900 0 0 {name=MS_P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -930 0 1 {name=lMS_P_s lab=vdd}
C {lab_pin.sym} 560 -900 0 0 {name=lMS_P_g lab=ref_n}
C {lab_pin.sym} 600 -870 0 1 {name=lMS_P_d lab=start}
C {lab_pin.sym} 600 -900 0 1 {name=lMS_P_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -900 0 0 {name=MP_REP l=0.26u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -930 0 1 {name=lMP_REP_s lab=vdd}
C {lab_pin.sym} 720 -900 0 0 {name=lMP_REP_g lab=vbp_rep}
C {lab_pin.sym} 760 -870 0 1 {name=lMP_REP_d lab=vbp_rep}
C {lab_pin.sym} 760 -900 0 1 {name=lMP_REP_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MP_LOOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 1 {name=lMP_LOOP_s lab=vdd}
C {lab_pin.sym} 880 -900 0 0 {name=lMP_LOOP_g lab=lgb}
C {lab_pin.sym} 920 -870 0 1 {name=lMP_LOOP_d lab=vbp}
C {lab_pin.sym} 920 -900 0 1 {name=lMP_LOOP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -700 0 0 {name=MN_A l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=lMN_A_d lab=ref_n}
C {lab_pin.sym} 80 -700 0 0 {name=lMN_A_g lab=ref_n}
C {lab_pin.sym} 120 -670 0 1 {name=lMN_A_s lab=vss}
C {lab_pin.sym} 120 -700 0 1 {name=lMN_A_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -700 0 0 {name=MN_B l=0.15u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -730 0 1 {name=lMN_B_d lab=ref_p}
C {lab_pin.sym} 240 -700 0 0 {name=lMN_B_g lab=ref_n}
C {lab_pin.sym} 280 -670 0 1 {name=lMN_B_s lab=ref_s}
C {lab_pin.sym} 280 -700 0 1 {name=lMN_B_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=MN_R l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -730 0 1 {name=lMN_R_d lab=vg1_rep}
C {lab_pin.sym} 400 -700 0 0 {name=lMN_R_g lab=vg1_rep}
C {lab_pin.sym} 440 -670 0 1 {name=lMN_R_s lab=vss}
C {lab_pin.sym} 440 -700 0 1 {name=lMN_R_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -700 0 0 {name=MS_SENSE l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -730 0 1 {name=lMS_SENSE_d lab=start}
C {lab_pin.sym} 560 -700 0 0 {name=lMS_SENSE_g lab=ref_n}
C {lab_pin.sym} 600 -670 0 1 {name=lMS_SENSE_s lab=vss}
C {lab_pin.sym} 600 -700 0 1 {name=lMS_SENSE_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -700 0 0 {name=MS_KICK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -730 0 1 {name=lMS_KICK_d lab=ref_p}
C {lab_pin.sym} 720 -700 0 0 {name=lMS_KICK_g lab=start}
C {lab_pin.sym} 760 -670 0 1 {name=lMS_KICK_s lab=vss}
C {lab_pin.sym} 760 -700 0 1 {name=lMS_KICK_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MN_GAIN_PASS l=0.13u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=lMN_GAIN_PASS_d lab=vg1}
C {lab_pin.sym} 880 -700 0 0 {name=lMN_GAIN_PASS_g lab=lgb}
C {lab_pin.sym} 920 -670 0 1 {name=lMN_GAIN_PASS_s lab=vg1b}
C {lab_pin.sym} 920 -700 0 1 {name=lMN_GAIN_PASS_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -700 0 0 {name=MN_GAIN_PULL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 1 {name=lMN_GAIN_PULL_d lab=vg1b}
C {lab_pin.sym} 1040 -700 0 0 {name=lMN_GAIN_PULL_g lab=lg}
C {lab_pin.sym} 1080 -670 0 1 {name=lMN_GAIN_PULL_s lab=vss}
C {lab_pin.sym} 1080 -700 0 1 {name=lMN_GAIN_PULL_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MN_LEG_ALL l=0.15u w=6.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=lMN_LEG_ALL_d lab=vbp_rep}
C {lab_pin.sym} 80 -500 0 0 {name=lMN_LEG_ALL_g lab=ref_n}
C {lab_pin.sym} 120 -470 0 1 {name=lMN_LEG_ALL_s lab=leg_all}
C {lab_pin.sym} 120 -500 0 1 {name=lMN_LEG_ALL_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -500 0 0 {name=MN_LEG_LOW l=0.15u w=11.62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -530 0 1 {name=lMN_LEG_LOW_d lab=vbp_rep}
C {lab_pin.sym} 240 -500 0 0 {name=lMN_LEG_LOW_g lab=ref_n}
C {lab_pin.sym} 280 -470 0 1 {name=lMN_LEG_LOW_s lab=leg_low}
C {lab_pin.sym} 280 -500 0 1 {name=lMN_LEG_LOW_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -500 0 0 {name=MN_LEG_18 l=0.15u w=29.79u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -530 0 1 {name=lMN_LEG_18_d lab=vbp_rep}
C {lab_pin.sym} 400 -500 0 0 {name=lMN_LEG_18_g lab=ref_n}
C {lab_pin.sym} 440 -470 0 1 {name=lMN_LEG_18_s lab=leg_18}
C {lab_pin.sym} 440 -500 0 1 {name=lMN_LEG_18_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -500 0 0 {name=MSW_LEG_ALL l=0.13u w=4.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -530 0 1 {name=lMSW_LEG_ALL_d lab=leg_all}
C {lab_pin.sym} 560 -500 0 0 {name=lMSW_LEG_ALL_g lab=lgb}
C {lab_pin.sym} 600 -470 0 1 {name=lMSW_LEG_ALL_s lab=vss}
C {lab_pin.sym} 600 -500 0 1 {name=lMSW_LEG_ALL_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MSW_LEG_LOW l=0.13u w=7.59u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -530 0 1 {name=lMSW_LEG_LOW_d lab=leg_low}
C {lab_pin.sym} 720 -500 0 0 {name=lMSW_LEG_LOW_g lab=leg_low_on}
C {lab_pin.sym} 760 -470 0 1 {name=lMSW_LEG_LOW_s lab=vss}
C {lab_pin.sym} 760 -500 0 1 {name=lMSW_LEG_LOW_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MSW_LEG_18 l=0.13u w=19.47u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=lMSW_LEG_18_d lab=leg_18}
C {lab_pin.sym} 880 -500 0 0 {name=lMSW_LEG_18_g lab=leg_18_on}
C {lab_pin.sym} 920 -470 0 1 {name=lMSW_LEG_18_s lab=vss}
C {lab_pin.sym} 920 -500 0 1 {name=lMSW_LEG_18_b lab=vss}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R_REF w=1e-6 l=9.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=lR_REF_p lab=ref_s}
C {lab_pin.sym} 100 -270 0 1 {name=lR_REF_m lab=vss}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=R_ISO_N w=0.5e-6 l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -330 0 1 {name=lR_ISO_N_p lab=vg1_rep}
C {lab_pin.sym} 260 -270 0 1 {name=lR_ISO_N_m lab=vg1}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=R_ISO_P w=0.5e-6 l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -330 0 1 {name=lR_ISO_P_p lab=vbp_rep}
C {lab_pin.sym} 420 -270 0 1 {name=lR_ISO_P_m lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 580 -300 0 0 {name=C_DEC_N model=cap_cmim w=61.6u l=61.6u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=lC_DEC_N_t lab=vg1}
C {lab_pin.sym} 580 -270 0 1 {name=lC_DEC_N_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 -300 0 0 {name=C_DEC_B model=cap_cmim w=61.6u l=61.6u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=lC_DEC_B_t lab=vg1b}
C {lab_pin.sym} 740 -270 0 1 {name=lC_DEC_B_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C_DEC_P model=cap_cmim w=28.1u l=28.1u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=lC_DEC_P_t lab=vdd}
C {lab_pin.sym} 900 -270 0 1 {name=lC_DEC_P_b lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1300 0 0 {name=MN_INV_LG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=lMN_INV_LG_d lab=lgb}
C {lab_pin.sym} 80 1300 0 0 {name=lMN_INV_LG_g lab=lg}
C {lab_pin.sym} 120 1330 0 1 {name=lMN_INV_LG_s lab=vss}
C {lab_pin.sym} 120 1300 0 1 {name=lMN_INV_LG_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MP_INV_LG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=lMP_INV_LG_s lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=lMP_INV_LG_g lab=lg}
C {lab_pin.sym} 280 1330 0 1 {name=lMP_INV_LG_d lab=lgb}
C {lab_pin.sym} 280 1300 0 1 {name=lMP_INV_LG_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1500 0 0 {name=MP_LL_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1470 0 1 {name=lMP_LL_0_s lab=vdd}
C {lab_pin.sym} 720 1500 0 0 {name=lMP_LL_0_g lab=band1}
C {lab_pin.sym} 760 1530 0 1 {name=lMP_LL_0_d lab=ll_mid}
C {lab_pin.sym} 760 1500 0 1 {name=lMP_LL_0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MP_LL_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=lMP_LL_1_s lab=ll_mid}
C {lab_pin.sym} 880 1500 0 0 {name=lMP_LL_1_g lab=lg}
C {lab_pin.sym} 920 1530 0 1 {name=lMP_LL_1_d lab=leg_low_on}
C {lab_pin.sym} 920 1500 0 1 {name=lMP_LL_1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1500 0 0 {name=MN_LL_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1470 0 1 {name=lMN_LL_0_d lab=leg_low_on}
C {lab_pin.sym} 1040 1500 0 0 {name=lMN_LL_0_g lab=band1}
C {lab_pin.sym} 1080 1530 0 1 {name=lMN_LL_0_s lab=vss}
C {lab_pin.sym} 1080 1500 0 1 {name=lMN_LL_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1500 0 0 {name=MN_LL_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1470 0 1 {name=lMN_LL_1_d lab=leg_low_on}
C {lab_pin.sym} 1200 1500 0 0 {name=lMN_LL_1_g lab=lg}
C {lab_pin.sym} 1240 1530 0 1 {name=lMN_LL_1_s lab=vss}
C {lab_pin.sym} 1240 1500 0 1 {name=lMN_LL_1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1700 0 0 {name=MP_L18_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=lMP_L18_0_s lab=vdd}
C {lab_pin.sym} 80 1700 0 0 {name=lMP_L18_0_g lab=band0}
C {lab_pin.sym} 120 1730 0 1 {name=lMP_L18_0_d lab=l18_mid0}
C {lab_pin.sym} 120 1700 0 1 {name=lMP_L18_0_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1700 0 0 {name=MP_L18_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1670 0 1 {name=lMP_L18_1_s lab=l18_mid0}
C {lab_pin.sym} 240 1700 0 0 {name=lMP_L18_1_g lab=band1}
C {lab_pin.sym} 280 1730 0 1 {name=lMP_L18_1_d lab=l18_mid1}
C {lab_pin.sym} 280 1700 0 1 {name=lMP_L18_1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1700 0 0 {name=MP_L18_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=lMP_L18_2_s lab=l18_mid1}
C {lab_pin.sym} 400 1700 0 0 {name=lMP_L18_2_g lab=lg}
C {lab_pin.sym} 440 1730 0 1 {name=lMP_L18_2_d lab=leg_18_on}
C {lab_pin.sym} 440 1700 0 1 {name=lMP_L18_2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1700 0 0 {name=MN_L18_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=lMN_L18_0_d lab=leg_18_on}
C {lab_pin.sym} 560 1700 0 0 {name=lMN_L18_0_g lab=band0}
C {lab_pin.sym} 600 1730 0 1 {name=lMN_L18_0_s lab=vss}
C {lab_pin.sym} 600 1700 0 1 {name=lMN_L18_0_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1700 0 0 {name=MN_L18_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1670 0 1 {name=lMN_L18_1_d lab=leg_18_on}
C {lab_pin.sym} 720 1700 0 0 {name=lMN_L18_1_g lab=band1}
C {lab_pin.sym} 760 1730 0 1 {name=lMN_L18_1_s lab=vss}
C {lab_pin.sym} 760 1700 0 1 {name=lMN_L18_1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MN_L18_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=lMN_L18_2_d lab=leg_18_on}
C {lab_pin.sym} 880 1700 0 0 {name=lMN_L18_2_g lab=lg}
C {lab_pin.sym} 920 1730 0 1 {name=lMN_L18_2_s lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=lMN_L18_2_b lab=vss}
