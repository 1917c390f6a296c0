* extracted ai_load with a capacitor that lost its value
.subckt ai_load vdd vss out_p out_n vtune range en
C0 out_p vss 2.5e-15
C1 out_p g_p
.ends
