Tunko function bench, both ranges at mid-vtune
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
.param range_level=0 vtune_level=0.6
vtune_src vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 10k
vrange range_drive 0 {range_level*vdd}
rrange range_drive range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_p) v(xdut.out_n) v(clk) v(clk_div2)
foreach level 0 1
  alterparam range_level=$level
  reset
  tran 20p 250n 0 20p
  let core = v(xdut.out_p)-v(xdut.out_n)
  wrdata function_{$level}.txt core v(clk) v(clk_div2)
end
.endc
.end
