amp_loop block bench

* run beside amp_loop.spice, the netlist of xschem/amp_loop.sch
* for slow_cold set mos_ss, res_wcs, cap_wcs, vsup=1.08 and tj=0
* for fast_hot set mos_ff, res_bcs, cap_bcs, vsup=1.32 and tj=85

.include amp_loop.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vsup=1.2 tj=27 vcm=0.78 amp=0.048 freq=0.33e9 servo=0 vset=0.5 enabled=0
* the coupling divider (50 fF into 40 fF of pair gates and 30 kOhm), so that amp is near the gate peak
.param ratio='6.2832*freq*30e3*50e-15/sqrt(1+(6.2832*freq*30e3*90e-15)**2)'
.temp {tj}
.options method=gear reltol=1e-4

x1 vdd vss en gate_p gate_n vctl ibias amp_loop
vdd vdd 0 {vsup}
vss vss 0 0

* enable with a 100 ps edge through a gate-like source resistance
ven en_source 0 pulse({enabled*vsup} {vsup} 5n 100p 100p 1 2)
ren en_source en 200

* antiphase drive through 50 fF, gate bias through 30 kOhm and pair gate load as in the core
vdrive_p drive_p 0 dc 0 sin(0 {amp/ratio} {freq})
vdrive_n drive_n 0 dc 0 sin(0 {-amp/ratio} {freq})
ccouple_p drive_p gate_p 50f
ccouple_n drive_n gate_n 50f
cpair_p gate_p 0 40f
cpair_n gate_n 0 40f
rbias_p gate_p bias_p 30k
rbias_n gate_n bias_n 30k
vac bias_p bias_ac dc 0 ac 1
bbias_p bias_ac 0 v='vcm+servo*0.1*(1+tanh(v(hold)/0.1))'
bbias_n bias_n 0 v='vcm-servo*0.1*(1+tanh(v(hold)/0.1))'

* servo for the open-loop ac run: at dc it sets the gate difference that holds vctl
* at vset, and above 1 kHz its 1 F capacitor keeps that difference fixed
bhold 0 hold i='servo*1e-3*(v(vctl)-vset)'
chold hold 0 1
rhold hold 0 1e9

* ibias is sunk by an nmos mirror that runs while en is high
vbench bench_supply 0 {vsup}
ireference bench_supply mirror_in 10u
xmb1 mirror_in mirror_in 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmb2 mirror_out mirror_in 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmb3 ibias en mirror_out 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* the gate of the steering pair in tail_mirror
cload vctl 0 30f

.control
set num_threads=1
* detector transfer and open-loop vctl, one run per frequency and amplitude
foreach f 0.33e9 1.38e9
  foreach a 0 0.035 0.048 0.062
    alterparam freq=$f
    alterparam amp=$a
    reset
    tran 10p 400n
    meas tran gate_max max v(gate_p) from=350n to=400n
    meas tran gate_min min v(gate_p) from=350n to=400n
    meas tran peak avg v(x1.peak) from=300n to=400n
    meas tran low avg v(x1.low) from=300n to=400n
    meas tran reference avg v(x1.reference) from=300n to=400n
    meas tran supply avg i(vdd) from=300n to=400n
    meas tran vctl_end avg v(vctl) from=390n to=400n
    meas tran ripple_max max v(x1.peak) from=390n to=400n
    meas tran ripple_min min v(x1.peak) from=390n to=400n
    meas tran ramp_time when v(vctl)=0.5 rise=1
    meas tran ramp_early when v(vctl)=0.2 rise=1
    let gate_peak = (gate_max - gate_min) / 2
    let error = low - reference
    let ripple = ripple_max - ripple_min
    echo "result freq=$f amp=$a gate_peak=$&gate_peak peak=$&peak low=$&low reference=$&reference error=$&error ripple=$&ripple supply=$&supply vctl_end=$&vctl_end ramp_time=$&ramp_time ramp_early=$&ramp_early"
    destroy all
  end
end
* open-loop ac: loop broken at the gate amplitude, amplifier loaded as in the core
alterparam servo=1
alterparam enabled=1
alterparam amp=0
reset
op
print v(vctl) v(hold) v(x1.peak) v(x1.low) v(x1.reference) i(vdd)
ac dec 20 1k 1g
let amplifier = v(vctl)/(v(x1.low)-v(x1.reference))
let detector = v(x1.low)/v(gate_p)
let amplifier_db = db(amplifier)
let amplifier_phase = 180/pi*cph(amplifier)
let detector_db = db(detector)
let detector_phase = 180/pi*cph(detector)
meas ac amplifier_dc find amplifier_db at=1k
meas ac detector_dc find detector_db at=1k
meas ac amplifier_unity when amplifier_db=0
meas ac detector_3db when detector_db='detector_dc-3'
wrdata openloop.txt amplifier_db amplifier_phase detector_db detector_phase
.endc
.end
