* the tank less ai_load, joined as the top level joins its blocks, with vctl brought out
.subckt rest_of_tank vdd vss en iref vctl out_p out_n clk clk_div2
xpair vdd vss out_p out_n gate_p gate_n tail irep negm_pair
xmirror vdd vss iref en vctl tail out_p out_n irep ibias_loop ibias_buf tail_mirror
xloop vdd vss en gate_p gate_n vctl ibias_loop amp_loop
xbuffer vdd vss en out_p out_n ibias_buf clk buffer
xdivider clk_div2 clk_div2_n clk clk_div2_n en vdd vss sg13g2_dfrbp_1
xwires_mirror vss tail irep vctl wires_tail_mirror
xwires_loop vss gate_p gate_n vctl ibias_loop wires_amp_loop
xwires_buffer vss out_p out_n ibias_buf clk wires_buffer
.ends
.include ../spice/wires/tail_mirror.spice
.include ../spice/wires/amp_loop.spice
.include ../spice/wires/buffer.spice
