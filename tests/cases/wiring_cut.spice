* extracted ai_load, cut to a few elements with known sums
.subckt ai_load vdd vss out_p out_n vtune range en
X0 vdd g_p out_p out_p sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 g_p out_p cap_cmim l=13u w=13u
X2 g_p mid_p vss rppd l=10u w=0.5u b=0
C0 out_p vss 2.5e-15
C1 out_p g_p 1.5f
C2 out_p out_n 0.25fF
C3 g_p vss 4e-15
C4 out_n vss
+ 3.75e-15
C5 out_p out_p 9e-15
C6 mid_p vss 7e-15
.ends
