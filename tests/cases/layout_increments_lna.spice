* lna as a stand-in with the pins of the extracted cell
.subckt lna in_p in_n band0 band1 trim0 trim1 trim2 trim3 lg att out_p out_n vdd vss
RSTAND_IN in_p vss 50
RSTAND_IN_N in_n vss 50
RSTAND_OUT out_p out_n 1k
.ends lna
