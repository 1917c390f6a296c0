Tunko active-inductor ac bench, half-circuit and differential ports
.param range_level=0 differential=0 gate_ground=1e-18 out_ground=1e-18 at_gate=0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 0.6
vrange range 0 {range_level*vdd}
xload vdd 0 out_p out_n vtune range en ai_load

* follower bias at I0/2, about 0.775 mA at tt with the steered I0 of 1.55 mA
ibias_p out_p 0 0.775m
ibias_n out_n 0 0.775m

* test currents and the ac shorts used to take gm, C, C_g and R apart
itest_p 0 out_p dc 0 ac {1-at_gate}
itest_n 0 out_n dc 0 ac {-differential}
itest_g 0 xload.g_p dc 0 ac {at_gate}
cshort_g xload.g_p vdd {gate_ground}
cshort_o out_p 0 {out_ground}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 0 1
  alterparam range_level=$level
  alterparam differential=0
  reset
  ac dec 40 10meg 4g
  let zr = real(v(out_p))
  let zi = imag(v(out_p))
  wrdata ai_half_{$level}.txt zr zi
  alterparam differential=1
  reset
  ac dec 40 10meg 4g
  let zr = real(v(out_p)-v(out_n))
  let zi = imag(v(out_p)-v(out_n))
  wrdata ai_diff_{$level}.txt zr zi
  alterparam differential=0
  alterparam gate_ground=1u
  reset
  ac dec 40 10meg 4g
  let zr = real(v(out_p))
  let zi = imag(v(out_p))
  wrdata ai_follower_{$level}.txt zr zi
  alterparam gate_ground=1e-18
  alterparam out_ground=1u
  alterparam at_gate=1
  reset
  ac dec 40 10meg 4g
  let zr = real(v(xload.g_p))
  let zi = imag(v(xload.g_p))
  wrdata ai_gate_{$level}.txt zr zi
  alterparam out_ground=1e-18
  alterparam at_gate=0
end
.endc
.end
