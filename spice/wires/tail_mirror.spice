* estimated wire loads between tail_mirror and the core
.subckt wires_tail_mirror vss tail irep vctl
cw_tail tail vss 15f
cw_irep irep vss 5f
cw_vctl vctl vss 5f
.ends
