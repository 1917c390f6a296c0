Tunko duty-cycle bench, range B at its highest and range A at its lowest frequency
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
.param range_level=1 vtune_level=1.0
vtune_src vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 10k
vrange range_drive 0 {range_level*vdd}
rrange range_drive range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_p) v(xdut.out_n) v(clk)
tran 20p 300n 0 20p
let core = v(xdut.out_p)-v(xdut.out_n)
wrdata duty_b.txt core v(clk)
alterparam range_level=0
alterparam vtune_level=0.2
reset
tran 20p 300n 0 20p
let core = v(xdut.out_p)-v(xdut.out_n)
wrdata duty_a.txt core v(clk)
.endc
.end
