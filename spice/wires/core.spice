* estimated wire loads of the undrawn core, removed once it is drawn
.subckt wires_core vss out_p out_n gate_p gate_n tail
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_gate_p gate_p vss 3f
cw_gate_n gate_n vss 3f
cw_tail tail vss 10f
.ends
