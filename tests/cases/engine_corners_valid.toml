[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {tank_q = 10.0, tank_cend_ff_per_nh = 25.0, choke_q = 30.0, choke_rdc_ohm = 1.0, choke_cpar_ff = 50.0}
