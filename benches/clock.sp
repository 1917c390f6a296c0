Tunko clock bench, range B at vtune 1.0 V, clk unloaded and with one inverter on it
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
.param range_level=1 vtune_level=1.0 clk_load=0
vtune_src vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 10k
vrange range_drive 0 {range_level*vdd}
rrange range_drive range 1k
* the second run puts one sg13g2_inv_1 on clk beside the divider
.if (clk_load == 1)
xclk_load clk_load_out clk vdd 0 sg13g2_inv_1
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 0 1
  alterparam clk_load=$load
  reset
  save v(xdut.out_p) v(xdut.out_n) v(clk) v(clk_div2)
  tran 20p 250n 0 20p
  let core = v(xdut.out_p)-v(xdut.out_n)
  wrdata clock_{$load}.txt core v(clk) v(clk_div2)
end
.endc
.end
