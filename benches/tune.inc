* five vtune points, each run to a detected settle
vtune_src vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 10k
vrange range_drive 0 {range_level*vdd}
rrange range_drive range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
foreach level 0.2 0.4 0.6 0.8 1.0
  alterparam vtune_level=$level
  reset
  * reset drops the save list, and an unsaved [ids] reads as one end value
  save v(xdut.out_p) v(xdut.out_n) v(clk) v(clk_div2) i(vsupply) @n.xdut.xmirror.xmcbp.nsg13_lv_nmos[ids] @n.xdut.xmirror.xmt.nsg13_lv_nmos[ids]
  tran 20p 300n 0 20p
  let core = v(xdut.out_p)-v(xdut.out_n)
  let idd = -i(vsupply)
  * M2p as bleed sink plus half the tail, the drawn core has no device names
  let ifollower = @n.xdut.xmirror.xmcbp.nsg13_lv_nmos[ids] + @n.xdut.xmirror.xmt.nsg13_lv_nmos[ids]/2
  wrdata tune_{$&point}.txt core v(clk) v(clk_div2) idd ifollower
  echo "vtune_{$&point} = $level"
  let point = point + 1
end
.endc
