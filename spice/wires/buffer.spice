* estimated wire loads between the core, the buffer and the divider
.subckt wires_buffer vss out_p out_n ibias clk
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_ibias ibias vss 5f
cw_clk clk vss 5f
.ends
