Tunko amplitude-loop bench, a 50 mV vtune step in each range
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
.param range_level=0
vtune_src vtune_drive 0 pwl(0 0.6 250n 0.6 250.1n 0.65)
rtune vtune_drive vtune 10k
vrange range_drive 0 {range_level*vdd}
rrange range_drive range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_p) v(xdut.out_n) v(xdut.vctl)
foreach level 0 1
  alterparam range_level=$level
  reset
  tran 20p 430n 0 20p
  let core = v(xdut.out_p)-v(xdut.out_n)
  wrdata amploop_{$level}.txt core v(xdut.vctl)
end
.endc
.end
