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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode, stays on while en is low, long for matching} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS1 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA into the pmos mirror, always on} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pmos_gate}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos mirror diode} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=pmos_gate}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pmos_gate}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPS l=1u w=27.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0/64 into the steering node, I0 of 1.55 mA at tt by the supply table} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=bleed_sum}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pmos_gate}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPW l=1u w=27.4u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0/64 into the tail subtraction, as MPS} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=tail_sum}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=pmos_gate}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MPC l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA cascode bias} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 250 0 1 {name=l21 lab=cascode_gate}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=pmos_gate}
C {lab_pin.sym} 320 190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 220 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MPB l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 uA into the switched loads' diode} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 250 0 1 {name=l25 lab=bias_gate}
C {lab_pin.sym} 580 220 0 0 {name=l26 lab=pmos_gate}
C {lab_pin.sym} 620 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 220 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MRB l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of the switched loads, keeps their kicks off iref} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 1 {name=l29 lab=bias_gate}
C {lab_pin.sym} 880 220 0 0 {name=l30 lab=bias_gate}
C {lab_pin.sym} 920 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPA l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA tail sense amplifier} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=sense_source}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=pmos_gate}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MG l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {transconductor, clipped at I0/64 by MPS} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 1 {name=l37 lab=bleed_sum}
C {lab_pin.sym} 280 440 0 0 {name=l38 lab=vctl}
C {lab_pin.sym} 320 470 0 1 {name=l39 lab=degeneration}
C {lab_pin.sym} 320 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=RG w=0.5u l=8.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.5 kOhm spreads the window to 0.32 V} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 410 0 1 {name=l41 lab=degeneration}
C {lab_pin.sym} 600 470 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPO l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA lifts the window by 22 mV} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l43 lab=degeneration}
C {lab_pin.sym} 880 440 0 0 {name=l44 lab=pmos_gate}
C {lab_pin.sym} 920 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 920 440 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CB model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {0.25 pF dominant pole, a vctl step settles in 11 ns} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 630 0 1 {name=l47 lab=bleed_sum}
C {lab_pin.sym} 0 690 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MSB l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower lifts the steering node, bulk on source} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=l50 lab=bleed_sum}
C {lab_pin.sym} 320 690 0 1 {name=l51 lab=bleed_gate}
C {lab_pin.sym} 320 660 0 1 {name=l52 lab=bleed_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MKB l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA follower sink} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=bleed_gate}
C {lab_pin.sym} 580 660 0 0 {name=l54 lab=iref}
C {lab_pin.sym} 620 690 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MCD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the bleed diode, unit of MCBp, load budget} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 1 {name=l57 lab=bleed_sum}
C {lab_pin.sym} 880 660 0 0 {name=l58 lab=cascode_gate}
C {lab_pin.sym} 920 690 0 1 {name=l59 lab=bleed_drain}
C {lab_pin.sym} 920 660 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MDB l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed diode, I0/64 less the tail} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l61 lab=bleed_drain}
C {lab_pin.sym} -20 880 0 0 {name=l62 lab=bleed_gate}
C {lab_pin.sym} 20 910 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MCW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the bleed copy, unit of MCBp, load budget} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 850 0 1 {name=l65 lab=tail_sum}
C {lab_pin.sym} 280 880 0 0 {name=l66 lab=cascode_gate}
C {lab_pin.sym} 320 910 0 1 {name=l67 lab=copy_drain}
C {lab_pin.sym} 320 880 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MNW l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies the bleed for the subtraction} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 850 0 1 {name=l69 lab=copy_drain}
C {lab_pin.sym} 580 880 0 0 {name=l70 lab=bleed_gate}
C {lab_pin.sym} 620 910 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 880 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 880 0 0 {name=CT model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {0.25 pF dominant pole, a vctl step settles in 11 ns} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 850 0 1 {name=l73 lab=tail_sum}
C {lab_pin.sym} 900 910 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MST l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower lifts the subtraction node, bulk on source} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l76 lab=tail_sum}
C {lab_pin.sym} 20 1130 0 1 {name=l77 lab=tail_gate}
C {lab_pin.sym} 20 1100 0 1 {name=l78 lab=tail_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MKT l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA follower sink} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 1 {name=l79 lab=tail_gate}
C {lab_pin.sym} 280 1100 0 0 {name=l80 lab=iref}
C {lab_pin.sym} 320 1130 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MX l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the tail diode's drain at the tail} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1070 0 1 {name=l83 lab=tail_sum}
C {lab_pin.sym} 580 1100 0 0 {name=l84 lab=sense_out}
C {lab_pin.sym} 620 1130 0 1 {name=l85 lab=tail_drain}
C {lab_pin.sym} 620 1100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MDT l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail diode, clipped at I0/64} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l87 lab=tail_drain}
C {lab_pin.sym} 880 1100 0 0 {name=l88 lab=tail_gate}
C {lab_pin.sym} 920 1130 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MA1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense pair, tail side} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1350 0 1 {name=l91 lab=sense_mirror}
C {lab_pin.sym} -20 1320 0 0 {name=l92 lab=tail}
C {lab_pin.sym} 20 1290 0 1 {name=l93 lab=sense_source}
C {lab_pin.sym} 20 1320 0 1 {name=l94 lab=sense_source}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=MA2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense pair, diode side} 340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1350 0 1 {name=l95 lab=sense_out}
C {lab_pin.sym} 280 1320 0 0 {name=l96 lab=tail_drain}
C {lab_pin.sym} 320 1290 0 1 {name=l97 lab=sense_source}
C {lab_pin.sym} 320 1320 0 1 {name=l98 lab=sense_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense load} 640 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1290 0 1 {name=l99 lab=sense_mirror}
C {lab_pin.sym} 580 1320 0 0 {name=l100 lab=sense_mirror}
C {lab_pin.sym} 620 1350 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 620 1320 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense load} 940 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1290 0 1 {name=l103 lab=sense_out}
C {lab_pin.sym} 880 1320 0 0 {name=l104 lab=sense_mirror}
C {lab_pin.sym} 920 1350 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 920 1320 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MVC l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode replica at half current, length of MCBp, load budget} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 1 {name=l107 lab=cascode_gate}
C {lab_pin.sym} -20 1540 0 0 {name=l108 lab=cascode_gate}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=cascode_foot}
C {lab_pin.sym} 20 1540 0 1 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1540 0 0 {name=RVC w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
T {22 kOhm puts the bleed drains near 0.22 V} 340 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1510 0 1 {name=l111 lab=cascode_foot}
C {lab_pin.sym} 300 1570 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1540 0 0 {name=CV model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF takes the cascodes' kick at en} 640 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1510 0 1 {name=l113 lab=cascode_gate}
C {lab_pin.sym} 600 1570 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1540 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 940 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1570 0 1 {name=l115 lab=off}
C {lab_pin.sym} 880 1540 0 0 {name=l116 lab=en}
C {lab_pin.sym} 920 1510 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 920 1540 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 40 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=l119 lab=off}
C {lab_pin.sym} -20 1760 0 0 {name=l120 lab=en}
C {lab_pin.sym} 20 1790 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=MSO l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MST drives MT alone, outside the loop} 340 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 280 1760 0 0 {name=l124 lab=tail_sum}
C {lab_pin.sym} 320 1790 0 1 {name=l125 lab=tail_copy}
C {lab_pin.sym} 320 1760 0 1 {name=l126 lab=tail_copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MKO l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA, copy of MKT} 640 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1730 0 1 {name=l127 lab=tail_copy}
C {lab_pin.sym} 580 1760 0 0 {name=l128 lab=iref}
C {lab_pin.sym} 620 1790 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 620 1760 0 1 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1760 0 0 {name=RDL w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kOhm, the tail starts about 4 ns after the bleed} 940 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1730 0 1 {name=l131 lab=off}
C {lab_pin.sym} 900 1790 0 1 {name=l132 lab=late_rc}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=CDL model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {0.1 pF of the delay} 40 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1950 0 1 {name=l133 lab=late_rc}
C {lab_pin.sym} 0 2010 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1980 0 0 {name=MLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay inverter} 340 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2010 0 1 {name=l135 lab=late}
C {lab_pin.sym} 280 1980 0 0 {name=l136 lab=late_rc}
C {lab_pin.sym} 320 1950 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 320 1980 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay inverter} 640 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1950 0 1 {name=l139 lab=late}
C {lab_pin.sym} 580 1980 0 0 {name=l140 lab=late_rc}
C {lab_pin.sym} 620 2010 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 620 1980 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1980 0 0 {name=MMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay inverter} 940 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2010 0 1 {name=l143 lab=late_off}
C {lab_pin.sym} 880 1980 0 0 {name=l144 lab=late}
C {lab_pin.sym} 920 1950 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 920 1980 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MMN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {delay inverter} 40 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 1 {name=l147 lab=late_off}
C {lab_pin.sym} -20 2200 0 0 {name=l148 lab=late}
C {lab_pin.sym} 20 2230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=EPO l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass switch, its charge returns to the follower} 340 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2170 0 1 {name=l151 lab=tail_copy}
C {lab_pin.sym} 280 2200 0 0 {name=l152 lab=late}
C {lab_pin.sym} 320 2230 0 1 {name=l153 lab=sink_gate}
C {lab_pin.sym} 320 2200 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=EGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MT off until the bleed has started} 640 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2170 0 1 {name=l155 lab=sink_gate}
C {lab_pin.sym} 580 2200 0 0 {name=l156 lab=late_off}
C {lab_pin.sym} 620 2230 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 620 2200 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MT l=0.3u w=256u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 64 units of MDT} 940 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2170 0 1 {name=l159 lab=tail}
C {lab_pin.sym} 880 2200 0 0 {name=l160 lab=sink_gate}
C {lab_pin.sym} 920 2230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 920 2200 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MSP l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MSB drives the sinks alone} 40 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2390 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l164 lab=bleed_sum}
C {lab_pin.sym} 20 2450 0 1 {name=l165 lab=bleed_copy}
C {lab_pin.sym} 20 2420 0 1 {name=l166 lab=bleed_copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2420 0 0 {name=MKP l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA, copy of MKB} 340 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2390 0 1 {name=l167 lab=bleed_copy}
C {lab_pin.sym} 280 2420 0 0 {name=l168 lab=iref}
C {lab_pin.sym} 320 2450 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 320 2420 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2420 0 0 {name=EPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass switch, its charge returns to the follower} 640 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2390 0 1 {name=l171 lab=bleed_copy}
C {lab_pin.sym} 580 2420 0 0 {name=l172 lab=en}
C {lab_pin.sym} 620 2450 0 1 {name=l173 lab=bleed_sink}
C {lab_pin.sym} 620 2420 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2420 0 0 {name=EGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the sinks off while en is low} 940 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2390 0 1 {name=l175 lab=bleed_sink}
C {lab_pin.sym} 880 2420 0 0 {name=l176 lab=off}
C {lab_pin.sym} 920 2450 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 920 2420 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MCBp l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed cascode, 32 units of MCD, 17 fF on the output, load budget of the bleed sinks} 40 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2610 0 1 {name=l179 lab=bleed_p}
C {lab_pin.sym} -20 2640 0 0 {name=l180 lab=cascode_gate}
C {lab_pin.sym} 20 2670 0 1 {name=l181 lab=bleed_p_drain}
C {lab_pin.sym} 20 2640 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2640 0 0 {name=MBp l=0.3u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed sink, 32 units of MDB} 340 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2610 0 1 {name=l183 lab=bleed_p_drain}
C {lab_pin.sym} 280 2640 0 0 {name=l184 lab=bleed_sink}
C {lab_pin.sym} 320 2670 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 320 2640 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2640 0 0 {name=ESp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {standby sink on while en is low} 640 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2610 0 1 {name=l187 lab=bleed_p_drain}
C {lab_pin.sym} 580 2640 0 0 {name=l188 lab=off}
C {lab_pin.sym} 620 2670 0 1 {name=l189 lab=standby_p}
C {lab_pin.sym} 620 2640 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2640 0 0 {name=MWp l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 uA keeps the follower and Cx biased} 940 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2610 0 1 {name=l191 lab=standby_p}
C {lab_pin.sym} 880 2640 0 0 {name=l192 lab=bias_gate}
C {lab_pin.sym} 920 2670 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 920 2640 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MCBn l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed cascode, 32 units of MCD, 17 fF on the output, load budget of the bleed sinks} 40 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 1 {name=l195 lab=bleed_n}
C {lab_pin.sym} -20 2860 0 0 {name=l196 lab=cascode_gate}
C {lab_pin.sym} 20 2890 0 1 {name=l197 lab=bleed_n_drain}
C {lab_pin.sym} 20 2860 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=MBn l=0.3u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bleed sink, 32 units of MDB} 340 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2830 0 1 {name=l199 lab=bleed_n_drain}
C {lab_pin.sym} 280 2860 0 0 {name=l200 lab=bleed_sink}
C {lab_pin.sym} 320 2890 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 320 2860 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2860 0 0 {name=ESn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {standby sink on while en is low} 640 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2830 0 1 {name=l203 lab=bleed_n_drain}
C {lab_pin.sym} 580 2860 0 0 {name=l204 lab=off}
C {lab_pin.sym} 620 2890 0 1 {name=l205 lab=standby_n}
C {lab_pin.sym} 620 2860 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=MWn l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 uA keeps the follower and Cx biased} 940 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2830 0 1 {name=l207 lab=standby_n}
C {lab_pin.sym} 880 2860 0 0 {name=l208 lab=bias_gate}
C {lab_pin.sym} 920 2890 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 920 2860 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3080 0 0 {name=MREP l=4u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA, the replica follower at one eighth} 40 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3050 0 1 {name=l211 lab=replica_drain}
C {lab_pin.sym} -20 3080 0 0 {name=l212 lab=bias_gate}
C {lab_pin.sym} 20 3110 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3080 0 0 {name=ES3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drain switch, off while en is low} 340 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3050 0 1 {name=l215 lab=irep}
C {lab_pin.sym} 280 3080 0 0 {name=l216 lab=en}
C {lab_pin.sym} 320 3110 0 1 {name=l217 lab=replica_drain}
C {lab_pin.sym} 320 3080 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3080 0 0 {name=MBL l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the amplitude loop} 640 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3050 0 1 {name=l219 lab=loop_drain}
C {lab_pin.sym} 580 3080 0 0 {name=l220 lab=bias_gate}
C {lab_pin.sym} 620 3110 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 620 3080 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3080 0 0 {name=ES4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drain switch, off while en is low} 940 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3050 0 1 {name=l223 lab=ibias_loop}
C {lab_pin.sym} 880 3080 0 0 {name=l224 lab=en}
C {lab_pin.sym} 920 3110 0 1 {name=l225 lab=loop_drain}
C {lab_pin.sym} 920 3080 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MBB l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA for the buffer} 40 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3270 0 1 {name=l227 lab=buffer_drain}
C {lab_pin.sym} -20 3300 0 0 {name=l228 lab=bias_gate}
C {lab_pin.sym} 20 3330 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 20 3300 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=ES5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drain switch, off while en is low} 340 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3270 0 1 {name=l231 lab=ibias_buf}
C {lab_pin.sym} 280 3300 0 0 {name=l232 lab=en}
C {lab_pin.sym} 320 3330 0 1 {name=l233 lab=buffer_drain}
C {lab_pin.sym} 320 3300 0 1 {name=l234 lab=vss}
