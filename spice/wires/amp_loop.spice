* estimated wire loads between amp_loop and the core
.subckt wires_amp_loop vss gate_p gate_n vctl ibias
cw_gate_p gate_p vss 4f
cw_gate_n gate_n vss 4f
cw_vctl vctl vss 5f
cw_ibias ibias vss 5f
.ends
