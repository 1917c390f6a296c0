* ngspice tables read by tests/test_model.py
* run in tests/cases with ngspice -b make_model_tables.cir
* ideal gyrator halves, gm 6 mS, gmb 0.3 mS, C 290 fF, C_g 60 fF, R 2 kOhm
.param at_out=1 gate_ground=1e-21 out_ground=1e-21
.subckt half out g gm=6m gmb=0.3m c=290f cg=60f r=2k
gfollower 0 out g out {gm}
gbody out 0 out 0 {gmb}
cgs g out {c}
cgate g 0 {cg}
rtune g 0 {r}
.ends
xp out_p g_p half
xn out_n g_n half
itest_p 0 out_p dc 0 ac {at_out}
itest_n out_n 0 dc 0 ac {at_out}
itest_gp 0 g_p dc 0 ac {1-at_out}
itest_gn g_n 0 dc 0 ac {1-at_out}
cgate_p g_p 0 {gate_ground}
cgate_n g_n 0 {gate_ground}
cout_p out_p 0 {out_ground}
cout_n out_n 0 {out_ground}
* a differential tank of 40 nH and 200 fF with 5 kOhm, resonant at 1.7794 GHz
ltank tank_p tank_n 40n
ctank tank_p tank_n 200f
rtank tank_p tank_n 5k
itank_p 0 tank_p dc 0 ac 1
itank_n tank_n 0 dc 0 ac 1
rground_p tank_p 0 1g
rground_n tank_n 0 1g
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 100meg 4g
let zr = real(v(out_p)-v(out_n))
let zi = imag(v(out_p)-v(out_n))
wrdata gyrator_port.txt zr zi
let zr = real(v(tank_p)-v(tank_n))
let zi = imag(v(tank_p)-v(tank_n))
wrdata lc_tank.txt zr zi
alterparam gate_ground=1
reset
ac dec 40 100meg 4g
let zr = real(v(out_p)-v(out_n))
let zi = imag(v(out_p)-v(out_n))
wrdata gyrator_follower.txt zr zi
alterparam gate_ground=1e-21
alterparam out_ground=1
alterparam at_out=0
reset
ac dec 40 100meg 4g
let zr = real(v(g_p)-v(g_n))
let zi = imag(v(g_p)-v(g_n))
wrdata gyrator_gate.txt zr zi
.endc
.end
