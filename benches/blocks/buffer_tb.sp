* buffer block bench
* netlist xschem/buffer.sch into the run folder first (buffer.spice there)
* corners: edit the three .lib lines, vsup and .temp together

.param vsup=1.2 fin=1.4e9 vdiff=0.25 vcm=0.6 ton=2n
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include buffer.spice
.temp 27
.options method=gear reltol=1e-4

Vdd vdd 0 {vsup}
Ven en 0 pwl(0 0 {ton} 0 {ton+100p} {vsup})

* ibias sink through an nmos mirror, switched with en like tail_mirror
Iref vdd reference pwl(0 0 {ton} 0 {ton+100p} 10u)
XMreference reference reference 0 0 sg13_lv_nmos w=2u l=1u
XMsink ibias reference 0 0 sg13_lv_nmos w=2u l=1u

* core outputs, antiphase, 1 kOhm per side
Vsp source_p 0 sin({vcm} {vdiff/4} {fin} {ton})
Vsn source_n 0 sin({vcm} {-vdiff/4} {fin} {ton})
Rsp source_p out_p 1k
Rsn source_n out_n 1k

Xbuffer vdd 0 en out_p out_n ibias clk buffer
* divide by two load
Xflop clk_div2 clk_div2_bar clk clk_div2_bar en vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 2p 50n
meas tran idd_off avg i(Vdd) from=0.5n to=1.9n
set wr_singlescale
set wr_vecnames
wrdata buffer_tb.txt v(clk) v(clk_div2) v(out_p) v(out_n) i(Vdd)
.endc
.end
