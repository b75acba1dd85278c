* The cells of bench sp
* lna, extracted by Magic
.subckt lna_core in_p in_n out_p out_n vg1 vg1b vbp vdd vss
C0 in_p vss 1f
