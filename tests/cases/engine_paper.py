SOURCE = 50.0  # Rs, ohm

# Section III.A, eq. 5: gm2*Zload = 1/2 matches at gm1 = 40 mS
LOOP_HALF = 0.5
RP_III_A = 400.0
GM1_III_A = 40e-3

# Section II.A, eq. 6: matched Gm = gm1/2
MATCHED_LOOPS = (0.5, 0.2)  # gm2*Rp, giving gm1 of 40 and 25 mS at Rs = 50 ohm
MATCHED_GM1 = (40e-3, 25e-3)

# Section II, eq. 8: IIP3 at the kit's overdrive
VOV = 0.064  # V
THETA = 1.6  # 1/V
IIP3_DBM = 2.9  # rounded

# Section II, eq. 4: Zin at a complex Zload
GM1_EQ4 = 40e-3
GM2_EQ4 = 1.25e-3
ZLOAD_EQ4 = complex(300.0, 200.0)
ZIN_EQ4 = complex(1000.0 / 29.0, 400.0 / 29.0)  # 1/(0.025 - 0.01j)
