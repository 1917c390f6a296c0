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
C {ipin.sym} -400 -110 0 0 {name=p3 lab=out_p}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -20 0 0 {name=p6 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, 10 uA from ibias} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias off while en low} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies 10 uA, long l to match} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=tail_gate}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail mirror diode} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail_gate}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=tail_gate}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail gate off while en low} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=tail_gate}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=enable_bar}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M6 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {eight units, triode at tt, near 55 uA} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=tail_gate}
C {lab_pin.sym} 320 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, minimum} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 190 0 1 {name=l25 lab=enable_bar}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 250 0 1 {name=l29 lab=enable_bar}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 920 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, input under 15 fF} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 0 470 0 1 {name=l34 lab=coupled_p}
C {sg13g2_pr/cap_cmim.sym} 300 440 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF, input under 15 fF} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 410 0 1 {name=l35 lab=out_n}
C {lab_pin.sym} 300 470 0 1 {name=l36 lab=coupled_n}
C {sg13g2_pr/rhigh.sym} 600 440 0 0 {name=R1 w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {52 kOhm, corner well below 330 MHz, rhigh keeps its body off C1, load budget of the buffer} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 410 0 1 {name=l37 lab=coupled_p}
C {lab_pin.sym} 600 470 0 1 {name=l38 lab=middle_p}
C {sg13g2_pr/rhigh.sym} 900 440 0 0 {name=R2 w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {52 kOhm, corner well below 330 MHz, rhigh keeps its body off C2, load budget of the buffer} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 410 0 1 {name=l39 lab=coupled_n}
C {lab_pin.sym} 900 470 0 1 {name=l40 lab=middle_n}
C {sg13g2_pr/rhigh.sym} 0 660 0 0 {name=R3 w=0.5u l=19u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {52 kOhm, rhigh puts 1 fF on the pair gate where rppd put 5} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 630 0 1 {name=l41 lab=middle_p}
C {lab_pin.sym} 0 690 0 1 {name=l42 lab=amplified_p}
C {sg13g2_pr/rhigh.sym} 300 660 0 0 {name=R4 w=0.5u l=19u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {52 kOhm, rhigh puts 1 fF on the pair gate where rppd put 5} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 630 0 1 {name=l43 lab=middle_n}
C {lab_pin.sym} 300 690 0 1 {name=l44 lab=amplified_n}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF, grounds the feedback midpoint} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 630 0 1 {name=l45 lab=middle_p}
C {lab_pin.sym} 600 690 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 660 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF, grounds the feedback midpoint} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 630 0 1 {name=l47 lab=middle_n}
C {lab_pin.sym} 900 690 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 20 uA at its trip point} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l49 lab=amplified_p}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=coupled_p}
C {lab_pin.sym} 20 910 0 1 {name=l51 lab=foot}
C {lab_pin.sym} 20 880 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice n width, trip near vdd/2} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 910 0 1 {name=l53 lab=amplified_p}
C {lab_pin.sym} 280 880 0 0 {name=l54 lab=coupled_p}
C {lab_pin.sym} 320 850 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 880 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 20 uA at its trip point} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 1 {name=l57 lab=amplified_n}
C {lab_pin.sym} 580 880 0 0 {name=l58 lab=coupled_n}
C {lab_pin.sym} 620 910 0 1 {name=l59 lab=foot}
C {lab_pin.sym} 620 880 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice n width, trip near vdd/2} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 910 0 1 {name=l61 lab=amplified_n}
C {lab_pin.sym} 880 880 0 0 {name=l62 lab=coupled_n}
C {lab_pin.sym} 920 850 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 880 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot switch, under 10 mV drop} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=foot}
C {lab_pin.sym} -20 1100 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds output high while off} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1130 0 1 {name=l69 lab=amplified_p}
C {lab_pin.sym} 280 1100 0 0 {name=l70 lab=en}
C {lab_pin.sym} 320 1070 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 320 1100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds output high while off} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1130 0 1 {name=l73 lab=amplified_n}
C {lab_pin.sym} 580 1100 0 0 {name=l74 lab=en}
C {lab_pin.sym} 620 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 1100 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M16 l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, l 0.2u for matching} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l77 lab=mirror}
C {lab_pin.sym} 880 1100 0 0 {name=l78 lab=amplified_p}
C {lab_pin.sym} 920 1130 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 920 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M17 l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, l 0.2u for matching} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=pair_out}
C {lab_pin.sym} -20 1320 0 0 {name=l82 lab=amplified_n}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=M18 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, l as the pair} 340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1350 0 1 {name=l85 lab=mirror}
C {lab_pin.sym} 280 1320 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 320 1290 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 1320 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=M19 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, l as the pair} 640 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1350 0 1 {name=l89 lab=pair_out}
C {lab_pin.sym} 580 1320 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} 620 1290 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 620 1320 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=C5 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {37 fF, drops the pair offset} 940 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1290 0 1 {name=l93 lab=pair_out}
C {lab_pin.sym} 900 1350 0 1 {name=l94 lab=restored}
C {sg13g2_pr/rhigh.sym} 0 1540 0 0 {name=R5 w=0.5u l=19u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {52 kOhm, self bias at trip point, rhigh for 1 fF a node} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1510 0 1 {name=l95 lab=restored}
C {lab_pin.sym} 0 1570 0 1 {name=l96 lab=clock_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot switch for the inverter} 340 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 1 {name=l97 lab=inverter_foot}
C {lab_pin.sym} 280 1540 0 0 {name=l98 lab=en}
C {lab_pin.sym} 320 1570 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 1540 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self biased, small load on the pair} 640 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1510 0 1 {name=l101 lab=clock_bar}
C {lab_pin.sym} 580 1540 0 0 {name=l102 lab=restored}
C {lab_pin.sym} 620 1570 0 1 {name=l103 lab=inverter_foot}
C {lab_pin.sym} 620 1540 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1540 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self biased, small load on the pair} 940 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1570 0 1 {name=l105 lab=clock_bar}
C {lab_pin.sym} 880 1540 0 0 {name=l106 lab=restored}
C {lab_pin.sym} 920 1510 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 920 1540 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds clk low while off} 40 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1790 0 1 {name=l109 lab=clock_bar}
C {lab_pin.sym} -20 1760 0 0 {name=l110 lab=en}
C {lab_pin.sym} 20 1730 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the flip-flop clock pin} 340 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 1 {name=l113 lab=clk}
C {lab_pin.sym} 280 1760 0 0 {name=l114 lab=clock_bar}
C {lab_pin.sym} 320 1790 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 320 1760 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=M25 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wider p centres the duty cycle} 640 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1790 0 1 {name=l117 lab=clk}
C {lab_pin.sym} 580 1760 0 0 {name=l118 lab=clock_bar}
C {lab_pin.sym} 620 1730 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 620 1760 0 1 {name=l120 lab=vdd}
