v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/place.py} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=iref}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vctl}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=tail}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=bleed_p}
C {iopin.sym} -400 10 0 0 {name=p7 lab=bleed_n}
C {iopin.sym} -400 40 0 0 {name=p8 lab=irep}
C {iopin.sym} -400 70 0 0 {name=p9 lab=ibias_loop}
C {iopin.sym} -400 100 0 0 {name=p10 lab=ibias_buf}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, stays on while en is low} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x reference into the pmos mirror} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=ES1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos mirror diode} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPS l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steering current 40 uA} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=cs}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MSA l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steers to the bleed sinks while vctl is low} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 250 0 1 {name=l21 lab=dbn}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=vctl}
C {lab_pin.sym} 320 190 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MSB l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steers to the tail} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 250 0 1 {name=l25 lab=dtn}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 620 190 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=RDA w=0.5u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.5 kOhm widens the steering} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=cs}
C {lab_pin.sym} 900 250 0 1 {name=l30 lab=sa}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RDB w=0.5u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.5 kOhm widens the steering} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l31 lab=cs}
C {lab_pin.sym} 0 470 0 1 {name=l32 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MDT l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail diode} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 1 {name=l33 lab=dtn}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=dtn}
C {lab_pin.sym} 320 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 440 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MDB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed diode} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 1 {name=l37 lab=dbn}
C {lab_pin.sym} 580 440 0 0 {name=l38 lab=dbn}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MT l=0.3u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 1 to 40, up to I0 = 1.6 mA} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 410 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 880 440 0 0 {name=l42 lab=dtn}
C {lab_pin.sym} 920 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 440 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MBp l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed sink 1 to 20, long for low loss on the tank} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=bleed_p}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=dbn}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MBn l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed sink 1 to 20, long for low loss on the tank} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=bleed_n}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=dbn}
C {lab_pin.sym} 320 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MVR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steering reference near 0.35 V} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=vref}
C {lab_pin.sym} 580 660 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 620 690 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MVS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA into the reference diode} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 690 0 1 {name=l57 lab=vref}
C {lab_pin.sym} 880 660 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 920 630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 660 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MREP l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA, the replica follower at one eighth} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l61 lab=irep}
C {lab_pin.sym} -20 880 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 20 910 0 1 {name=l63 lab=s3}
C {lab_pin.sym} 20 880 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=ES3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 850 0 1 {name=l65 lab=s3}
C {lab_pin.sym} 280 880 0 0 {name=l66 lab=en}
C {lab_pin.sym} 320 910 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MBL l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the amplitude loop} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 1 {name=l69 lab=ibias_loop}
C {lab_pin.sym} 580 880 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 620 910 0 1 {name=l71 lab=s4}
C {lab_pin.sym} 620 880 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=ES4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 1 {name=l73 lab=s4}
C {lab_pin.sym} 880 880 0 0 {name=l74 lab=en}
C {lab_pin.sym} 920 910 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MBB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the buffer} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l77 lab=ibias_buf}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=s5}
C {lab_pin.sym} 20 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=ES5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l81 lab=s5}
C {lab_pin.sym} 280 1100 0 0 {name=l82 lab=en}
C {lab_pin.sym} 320 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l84 lab=vss}
