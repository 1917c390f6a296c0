tail_mirror block bench

* run beside tail_mirror.spice, the netlist of xschem/tail_mirror.sch
* for slow_cold set mos_ss, res_wcs, cap_wcs, vsup=1.08, tj=0 and vbleed=0.48
* for fast_hot set mos_ff, res_bcs, cap_bcs, vsup=1.32 and tj=85
* tail and bleed nodes are held by sources at their operating levels, as test fixtures

.include tail_mirror.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vsup=1.2 tj=27 vtail=0.2 vbleed=0.6 vstep=0.5 enabled=1
.temp {tj}
.options method=gear reltol=1e-4

x1 vdd vss iref en vctl tail bleed_p bleed_n irep ibias_loop ibias_buf tail_mirror
vdd vdd 0 {vsup}
vss vss 0 0
iref_src 0 iref 20u
ven en_source 0 pulse({enabled*vsup} {vsup} 5n 100p 100p 1 2)
ren en_source en 1k
vctl vctl_source 0 dc 0.5 pwl(0 {vstep} 40n {vstep} 40.1n {vstep+0.05})
rctl vctl_source vctl 1k
vtail tail 0 {vtail}
vbleed_p bleed_p 0 {vbleed}
vbleed_n bleed_n 0 {vbleed}
virep irep 0 0.45
vloop ibias_loop 0 0.6
vbuf ibias_buf 0 0.6

.control
set num_threads=1
* transfer: en high, vctl swept from 0 to vdd, at three tail levels
foreach level 0.15 0.2 0.3
  alterparam vtail=$level
  reset
  dc vctl 0 1.2 0.005
  let it = -1e3 * i(vtail)
  let ib = -1e3 * (i(vbleed_p) + i(vbleed_n))
  let total = it + ib
  let share = it / total
  meas dc total_min min total from=0 to=1.2
  meas dc total_max max total from=0 to=1.2
  meas dc share_low find share at=0.25
  meas dc share_high find share at=0.75
  meas dc v10 when share=0.1 rise=1
  meas dc v50 when share=0.5 rise=1
  meas dc v95 when share=0.95 rise=1
  meas dc it_max max it from=0 to=1.2
  meas dc own find i(vdd) at=0.5
  let own_ua = -1e6 * own
    let spread = 100 * (total_max - total_min) / (total_max + total_min) * 2
  let span = v95 - v10
  echo "transfer vtail=$level total_min_ma=$&total_min total_max_ma=$&total_max spread_pct=$&spread share_at_0.25=$&share_low share_at_0.75=$&share_high v10=$&v10 v50=$&v50 v95=$&v95 span=$&span it_max=$&it_max own_supply_ua=$&own_ua"
  if $level = 0.2
    wrdata tail_mirror_tb.txt it ib total share
    foreach v 0 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 1.0 1.19
      meas dc it_v find it at=$v
      meas dc ib_v find ib at=$v
      meas dc total_v find total at=$v
      meas dc share_v find share at=$v
      echo "point vctl=$v it_ma=$&it_v bleed_ma=$&ib_v total_ma=$&total_v share=$&share_v"
    end
  end
  destroy all
end
* start after en at the window centre, then a 50 mV vctl step at 40 ns
alterparam vtail=0.2
alterparam enabled=0
reset
tran 20p 80n
let it = -1e3 * i(vtail)
let ib = -1e3 * (i(vbleed_p) + i(vbleed_n))
meas tran it_final avg it from=35n to=40n
meas tran ib_final avg ib from=35n to=40n
meas tran it_step avg it from=75n to=80n
let it_90 = 0.9 * it_final
let ib_90 = 0.9 * ib_final
let it_mid = (it_final + it_step) / 2
meas tran tail_on when it=it_90 rise=1
meas tran bleed_on when ib=ib_90 rise=1
meas tran step_half when it=it_mid cross=1 from=40n
let tail_ns = 1e9 * (tail_on - 5n)
let bleed_ns = 1e9 * (bleed_on - 5n)
let step_ns = 1e9 * (step_half - 40n)
echo "enable tail_90_ns=$&tail_ns bleed_90_ns=$&bleed_ns step_half_ns=$&step_ns it_ma=$&it_final it_step_ma=$&it_step"
.endc
.end
