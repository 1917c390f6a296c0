v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/place.py} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -110 0 0 {name=p3 lab=gate_p}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=gate_n}
C {opin.sym} -400 -50 0 0 {name=p5 lab=vctl}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, 10 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier tail 20 uA} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 uA into the sink mirror} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=sink}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN1 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink diode, long for matching} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=sink}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=sink}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector, weak inversion} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=gate_p}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=peak}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector, weak inversion} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=peak}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {hold 0.6 pF, release 1.7 mV/ns} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 190 0 1 {name=l25 lab=peak}
C {lab_pin.sym} 600 250 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=R1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {target offset, 10 mV at 1 uA} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 190 0 1 {name=l27 lab=peak}
C {lab_pin.sym} 900 250 0 1 {name=l28 lab=low}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release 1 uA} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=low}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=sink}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=R2 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate average} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 410 0 1 {name=l33 lab=gate_p}
C {lab_pin.sym} 300 470 0 1 {name=l34 lab=middle}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=R3 w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate average} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 410 0 1 {name=l35 lab=gate_n}
C {lab_pin.sym} 600 470 0 1 {name=l36 lab=middle}
C {sg13g2_pr/cap_cmim.sym} 900 440 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {filters the gate average} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 410 0 1 {name=l37 lab=middle}
C {lab_pin.sym} 900 470 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of MN4} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l40 lab=middle}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=reference}
C {lab_pin.sym} 20 660 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MN7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of MN5} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l44 lab=middle}
C {lab_pin.sym} 320 690 0 1 {name=l45 lab=reference}
C {lab_pin.sym} 320 660 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the release} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=reference}
C {lab_pin.sym} 580 660 0 0 {name=l48 lab=sink}
C {lab_pin.sym} 620 690 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {replica of the hold} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 630 0 1 {name=l51 lab=reference}
C {lab_pin.sym} 900 690 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 910 0 1 {name=l53 lab=mirror}
C {lab_pin.sym} -20 880 0 0 {name=l54 lab=reference}
C {lab_pin.sym} 20 850 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 20 880 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MP6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 910 0 1 {name=l57 lab=vctl}
C {lab_pin.sym} 280 880 0 0 {name=l58 lab=low}
C {lab_pin.sym} 320 850 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 320 880 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MN8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load near the vctl level, small offset} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 1 {name=l61 lab=mirror}
C {lab_pin.sym} 580 880 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 620 910 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MN9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load near the vctl level, small offset} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 850 0 1 {name=l65 lab=vctl}
C {lab_pin.sym} 880 880 0 0 {name=l66 lab=mirror}
C {lab_pin.sym} 920 910 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R4 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm zero, damps the start} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 1 {name=l69 lab=vctl}
C {lab_pin.sym} 0 1130 0 1 {name=l70 lab=comp}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=C3 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
T {0.5 pF dominant pole} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1070 0 1 {name=l71 lab=comp}
C {lab_pin.sym} 300 1130 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1130 0 1 {name=l73 lab=off}
C {lab_pin.sym} 580 1100 0 0 {name=l74 lab=en}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 1100 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l77 lab=off}
C {lab_pin.sym} 880 1100 0 0 {name=l78 lab=en}
C {lab_pin.sym} 920 1130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds vctl low while off} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=vctl}
C {lab_pin.sym} -20 1320 0 0 {name=l82 lab=off}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MN12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties the hold while off} 340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1290 0 1 {name=l85 lab=peak}
C {lab_pin.sym} 280 1320 0 0 {name=l86 lab=off}
C {lab_pin.sym} 320 1350 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MN13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties the replica hold while off} 640 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1290 0 1 {name=l89 lab=reference}
C {lab_pin.sym} 580 1320 0 0 {name=l90 lab=off}
C {lab_pin.sym} 620 1350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l92 lab=vss}
