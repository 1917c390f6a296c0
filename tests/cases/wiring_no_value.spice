.subckt ai_load vdd vss out_p out_n vtune range en
C0 out_p vss twofemto
.ends
