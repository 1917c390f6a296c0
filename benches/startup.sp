Tunko start-up bench, range B, first start and a restart after 30 ns off
.include $ROOT/spice/tunko.spice
.include $ROOT/benches/drive.inc
* the first start needs 150 ns and a 20-cycle hold at 0.45 GHz before en_off
.param en_off=205n en_again=235n vtune_level=0.6
vtune_src vtune_drive 0 {vtune_level}
rtune vtune_drive vtune 10k
vrange range_drive 0 {vdd}
rrange range_drive range 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_p) v(xdut.out_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vctl)
let point = 0
foreach level 0.2 0.6 1.0
  alterparam vtune_level=$level
  reset
  tran 20p 455n 0 20p
  let core = v(xdut.out_p)-v(xdut.out_n)
  let gate = (v(xdut.gate_p)+v(xdut.gate_n))/2
  wrdata startup_{$&point}.txt core gate v(xdut.vctl)
  let point = point + 1
end
.endc
.end
