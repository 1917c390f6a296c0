v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/place.py} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=out_p}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=out_n}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=gate_p}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=gate_n}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=tail}
C {iopin.sym} -400 10 0 0 {name=p7 lab=irep}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1p l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {32 um, less gate load, so k rises and range B keeps its top} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1n l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {32 um, less gate load, so k rises and range B keeps its top} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Ccp model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {730 fF, coupling ratio k 0.7 or more with the detector, 0.9 on the core alone} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccn model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {730 fF, coupling ratio k 0.7 or more with the detector, 0.9 on the core alone} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=out_p}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=gate_n}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RGp w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kOhm, the gates settle after the kick at en} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 1 {name=l13 lab=gate_p}
C {lab_pin.sym} 0 250 0 1 {name=l14 lab=vb}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=RGn w=0.5u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kOhm, the gates settle after the kick at en} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 190 0 1 {name=l15 lab=gate_n}
C {lab_pin.sym} 300 250 0 1 {name=l16 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M2r l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower replica at one eighth} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l19 lab=irep}
C {lab_pin.sym} 620 220 0 1 {name=l20 lab=irep}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=RA w=0.5u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider puts vb 0.34 Vgs above the replica, 3.8 kOhm source} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 900 250 0 1 {name=l22 lab=vb}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RB w=0.5u l=11.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider puts vb 0.34 Vgs above the replica, for the narrower pair's Vgs} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l23 lab=vb}
C {lab_pin.sym} 0 470 0 1 {name=l24 lab=irep}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=RK w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps the replica on while en is low} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 410 0 1 {name=l25 lab=irep}
C {lab_pin.sym} 300 470 0 1 {name=l26 lab=vss}
