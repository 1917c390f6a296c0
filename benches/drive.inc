* supply, enable, reference, load and core noise shared by the oscillator benches
vsupply vdd 0 {vdd}
* en rises at 5 ns; a restart bench sets en_off and en_again
.param en_off=1u en_again=2u
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd} {en_off} {vdd} {en_off+100p} 0 {en_again} 0 {en_again+100p} {vdd})
ren en_drive en 1k
iref_src 0 iref 20u
rref iref 0 1meg
xdut vdd 0 en range vtune iref clk clk_div2 tunko
xnext clk_div2_next clk_div2 vdd 0 sg13g2_inv_1
* differential noise current in place of device noise. The core's .noise at tt, range B,
* vtune 0.6 V, tail nearly off gives 12 pA/sqrt(Hz) across the outputs near 1 GHz, and a
* 50 ps hold with sigma = 12p/sqrt(2*50p) has that density.
inoise xdut.out_p xdut.out_n trrandom(2 50p 0 1.2u 0)
