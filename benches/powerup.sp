Tunko power-up bench, range B at vtune 0.6 V, en raised en_hold after vdd ramps from 0, against a start from a settled bias
.include $ROOT/spice/tunko.spice
* en_hold is the datasheet's least en low time after vdd is up
.param en_hold=1u ramp=1n vtune_level=0.6 settled=0
* vdd, iref and the pins' drives rise together
vsupply vdd 0 pwl(0 {settled*vdd} {ramp} {vdd})
iref_src 0 iref pwl(0 {settled*20u} {ramp} 20u)
rref iref 0 1meg
ven en_drive 0 pwl(0 0 {ramp+en_hold} 0 {ramp+en_hold+100p} {vdd})
ren en_drive en 1k
vrange range_drive 0 pwl(0 {settled*vdd} {ramp} {vdd})
rrange range_drive range 1k
vtune_src vtune_drive 0 pwl(0 {settled*vtune_level} {ramp} {vtune_level})
rtune vtune_drive vtune 10k
xdut vdd 0 en range vtune iref clk clk_div2 tunko
xnext clk_div2_next clk_div2 vdd 0 sg13g2_inv_1
* the core noise of drive.inc, from en on
inoise xdut.out_p xdut.out_n trrandom(2 50p {ramp+en_hold} 1.2u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out_p) v(xdut.out_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vctl) v(en_drive)
save v(xdut.xloop.low) v(xdut.xloop.reference)
* run 1 starts from a settled bias, with en rising at 5 ns as in the startup bench
foreach settled 0 1
  alterparam settled=$settled
  if $settled = 1
    alterparam en_hold=4n
  end
  reset
  * 200 ns after en, the startup bench's first-start window
  let edge = @ven[pwl]
  let stop = edge[2] + 200.1n
  if $settled = 1
    tran 20p $&stop 0 20p
  else
    tran 20p $&stop 0 20p uic
  end
  let core = v(xdut.out_p)-v(xdut.out_n)
  let gate = (v(xdut.gate_p)+v(xdut.gate_n))/2
  let detector = v(xdut.xloop.low)-v(xdut.xloop.reference)
  wrdata powerup_{$settled}.txt core gate v(xdut.vctl) v(en_drive) detector
end
.endc
.end
