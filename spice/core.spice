* active-inductor load and negative-gm pair
.subckt core vdd vss out_p out_n gate_p gate_n tail irep vtune range en
xload vdd vss out_p out_n vtune range en ai_load
xpair vdd vss out_p out_n gate_p gate_n tail irep negm_pair
.ends
