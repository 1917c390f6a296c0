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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=off}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=off}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, 10 uA} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MB3 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA into the timer} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=late}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CD model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {10 fF, release about 12 ns after en, once the gates settle} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 1 {name=l17 lab=late}
C {lab_pin.sym} 0 250 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MDZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {resets the timer while off} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 190 0 1 {name=l19 lab=late}
C {lab_pin.sym} 280 220 0 0 {name=l20 lab=off}
C {lab_pin.sym} 320 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 320 220 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MHP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold is high until the release} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 250 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 580 220 0 0 {name=l24 lab=late}
C {lab_pin.sym} 620 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 220 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold is high until the release} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 190 0 1 {name=l27 lab=hold}
C {lab_pin.sym} 880 220 0 0 {name=l28 lab=late}
C {lab_pin.sym} 920 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RF w=0.5u l=216u model=rppd body=vss spiceprefix=X b=0 m=1}
T {112 kOhm feeds MG1 about 4 uA, always on} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 0 470 0 1 {name=l32 lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MG1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {its Vgs sets the release current} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 410 0 1 {name=l33 lab=gb}
C {lab_pin.sym} 280 440 0 0 {name=l34 lab=ga}
C {lab_pin.sym} 320 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 440 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MG2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives Vgs across RS} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 410 0 1 {name=l37 lab=gc}
C {lab_pin.sym} 580 440 0 0 {name=l38 lab=gb}
C {lab_pin.sym} 620 470 0 1 {name=l39 lab=ga}
C {lab_pin.sym} 620 440 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 900 440 0 0 {name=RS w=0.5u l=144u model=rppd body=vss spiceprefix=X b=0 m=1}
T {75 kOhm, 4.5 uA, ratio to RT sets the target} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 410 0 1 {name=l41 lab=ga}
C {lab_pin.sym} 900 470 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MG3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l43 lab=gc}
C {lab_pin.sym} -20 660 0 0 {name=l44 lab=gc}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MG4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release current into the sink diode} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 690 0 1 {name=l47 lab=sd}
C {lab_pin.sym} 280 660 0 0 {name=l48 lab=gc}
C {lab_pin.sym} 320 630 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 660 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MSI l=25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink diode, a unit like the sinks} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=sd}
C {lab_pin.sym} 580 660 0 0 {name=l52 lab=sd}
C {lab_pin.sym} 620 690 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MDp l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector, 16 um2, weak inversion} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l56 lab=gate_p}
C {lab_pin.sym} 920 690 0 1 {name=l57 lab=peak}
C {lab_pin.sym} 920 660 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MDn l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector, 16 um2, weak inversion} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l60 lab=gate_n}
C {lab_pin.sym} 20 910 0 1 {name=l61 lab=peak}
C {lab_pin.sym} 20 880 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 880 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {hold 0.4 pF} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 850 0 1 {name=l63 lab=peak}
C {lab_pin.sym} 300 910 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 600 880 0 0 {name=RTa w=0.5u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.7 kOhm, search threshold half the target} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 850 0 1 {name=l65 lab=peak}
C {lab_pin.sym} 600 910 0 1 {name=l66 lab=half}
C {sg13g2_pr/rppd.sym} 900 880 0 0 {name=RTb w=0.5u l=3.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.7 kOhm, with RTa a 15 mV target, whose swing holds above the fold} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 850 0 1 {name=l67 lab=half}
C {lab_pin.sym} 900 910 0 1 {name=l68 lab=low}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSd l=25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release 4.5 uA, 100 um2, 4 mV/ns with the pair gate} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l69 lab=low}
C {lab_pin.sym} -20 1100 0 0 {name=l70 lab=sd}
C {lab_pin.sym} 20 1130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 1100 0 0 {name=RMp w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate average, 33 kOhm, rhigh keeps its body off the gate, load budget of the detector} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1070 0 1 {name=l73 lab=gate_p}
C {lab_pin.sym} 300 1130 0 1 {name=l74 lab=middle}
C {sg13g2_pr/rhigh.sym} 600 1100 0 0 {name=RMn w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {gate average, 33 kOhm, rhigh keeps its body off the gate, load budget of the detector} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1070 0 1 {name=l75 lab=gate_n}
C {lab_pin.sym} 600 1130 0 1 {name=l76 lab=middle}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MR1 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, unit of the detector} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1070 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l78 lab=middle}
C {lab_pin.sym} 920 1130 0 1 {name=l79 lab=reference}
C {lab_pin.sym} 920 1100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MR2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, unit of the detector} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l82 lab=middle}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=reference}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MR3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, unit of the detector} 340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1290 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l86 lab=middle}
C {lab_pin.sym} 320 1350 0 1 {name=l87 lab=reference}
C {lab_pin.sym} 320 1320 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MR4 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, unit of the detector} 640 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1290 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1320 0 0 {name=l90 lab=middle}
C {lab_pin.sym} 620 1350 0 1 {name=l91 lab=reference}
C {lab_pin.sym} 620 1320 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1320 0 0 {name=C4 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
T {0.8 pF, twice C1 for twice the current, so both track the gates alike} 940 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1290 0 1 {name=l93 lab=reference}
C {lab_pin.sym} 900 1350 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MSr1 l=25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release, unit of MSd} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 1 {name=l95 lab=reference}
C {lab_pin.sym} -20 1540 0 0 {name=l96 lab=sd}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MSr2 l=25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release, unit of MSd} 340 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 1 {name=l99 lab=reference}
C {lab_pin.sym} 280 1540 0 0 {name=l100 lab=sd}
C {lab_pin.sym} 320 1570 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 320 1540 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MEQ l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the inputs equal until the release} 640 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1510 0 1 {name=l103 lab=low}
C {lab_pin.sym} 580 1540 0 0 {name=l104 lab=hold}
C {lab_pin.sym} 620 1570 0 1 {name=l105 lab=reference}
C {lab_pin.sym} 620 1540 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MHL l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes the hold down with the gates after en} 940 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1510 0 1 {name=l107 lab=low}
C {lab_pin.sym} 880 1540 0 0 {name=l108 lab=hold}
C {lab_pin.sym} 920 1570 0 1 {name=l109 lab=pull}
C {lab_pin.sym} 920 1540 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MHR l=4u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MHL, twice for the reference} 40 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=l111 lab=reference}
C {lab_pin.sym} -20 1760 0 0 {name=l112 lab=hold}
C {lab_pin.sym} 20 1790 0 1 {name=l113 lab=pull}
C {lab_pin.sym} 20 1760 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=MHE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-downs off while en is low} 340 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1730 0 1 {name=l115 lab=pull}
C {lab_pin.sym} 280 1760 0 0 {name=l116 lab=en}
C {lab_pin.sym} 320 1790 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 320 1760 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MTA l=4u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {36 uA amplifier tail, brings vctl back fast after the search} 640 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1790 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 580 1760 0 0 {name=l120 lab=gc}
C {lab_pin.sym} 620 1730 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 620 1760 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1760 0 0 {name=MAp l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 160 um2, weak inversion} 940 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1790 0 1 {name=l123 lab=mirror}
C {lab_pin.sym} 880 1760 0 0 {name=l124 lab=reference}
C {lab_pin.sym} 920 1730 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 920 1760 0 1 {name=l126 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MAn l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, 160 um2, weak inversion} 40 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2010 0 1 {name=l127 lab=vctl}
C {lab_pin.sym} -20 1980 0 0 {name=l128 lab=low}
C {lab_pin.sym} 20 1950 0 1 {name=l129 lab=tail}
C {lab_pin.sym} 20 1980 0 1 {name=l130 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=MMd l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, 160 um2, its balance near 0.5 V lies in the vctl range} 340 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1950 0 1 {name=l131 lab=mirror}
C {lab_pin.sym} 280 1980 0 0 {name=l132 lab=mirror}
C {lab_pin.sym} 320 2010 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 320 1980 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MMo l=20u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, 160 um2, its balance near 0.5 V lies in the vctl range} 640 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1950 0 1 {name=l135 lab=vctl}
C {lab_pin.sym} 580 1980 0 0 {name=l136 lab=mirror}
C {lab_pin.sym} 620 2010 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 620 1980 0 1 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1980 0 0 {name=R4 w=0.5u l=19.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm, zero near 30 ns} 940 1920 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1950 0 1 {name=l139 lab=vctl}
C {lab_pin.sym} 900 2010 0 1 {name=l140 lab=comp}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C3 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3 pF, damps the envelope ring of the 32 um pair} 40 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2170 0 1 {name=l141 lab=comp}
C {lab_pin.sym} 0 2230 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MCT l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9 uA search comparator tail, twice the slew on big} 340 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2230 0 1 {name=l143 lab=ctail}
C {lab_pin.sym} 280 2200 0 0 {name=l144 lab=gc}
C {lab_pin.sym} 320 2170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 320 2200 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {search pair, 4 um2, its offset enters the swing} 640 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2230 0 1 {name=l147 lab=cdio}
C {lab_pin.sym} 580 2200 0 0 {name=l148 lab=half}
C {lab_pin.sym} 620 2170 0 1 {name=l149 lab=ctail}
C {lab_pin.sym} 620 2200 0 1 {name=l150 lab=ctail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {search pair, 4 um2, its offset enters the swing} 940 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2230 0 1 {name=l151 lab=big}
C {lab_pin.sym} 880 2200 0 0 {name=l152 lab=reference}
C {lab_pin.sym} 920 2170 0 1 {name=l153 lab=ctail}
C {lab_pin.sym} 920 2200 0 1 {name=l154 lab=ctail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {search mirror} 40 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2390 0 1 {name=l155 lab=cdio}
C {lab_pin.sym} -20 2420 0 0 {name=l156 lab=cdio}
C {lab_pin.sym} 20 2450 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 2420 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2420 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {search mirror, big is low while the swing is small} 340 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2390 0 1 {name=l159 lab=big}
C {lab_pin.sym} 280 2420 0 0 {name=l160 lab=cdio}
C {lab_pin.sym} 320 2450 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 320 2420 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2420 0 0 {name=MBZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {comparator reads small until the release} 640 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2390 0 1 {name=l163 lab=big}
C {lab_pin.sym} 580 2420 0 0 {name=l164 lab=hold}
C {lab_pin.sym} 620 2450 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 620 2420 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2420 0 0 {name=MKP l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3.4 uA, second comparator stage, trips within 0.5 mV of balance with MKN} 940 2360 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2450 0 1 {name=l167 lab=small}
C {lab_pin.sym} 880 2420 0 0 {name=l168 lab=gc}
C {lab_pin.sym} 920 2390 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 920 2420 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MKN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um2, light on big so the first stage slews fast} 40 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2610 0 1 {name=l171 lab=small}
C {lab_pin.sym} -20 2640 0 0 {name=l172 lab=big}
C {lab_pin.sym} 20 2670 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2640 0 0 {name=MRL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the stop latch sets only after the release} 340 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2670 0 1 {name=l175 lab=rel}
C {lab_pin.sym} 280 2640 0 0 {name=l176 lab=hold}
C {lab_pin.sym} 320 2610 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 320 2640 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2640 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets stop once the swing reads above half the target} 640 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2670 0 1 {name=l179 lab=stop}
C {lab_pin.sym} 580 2640 0 0 {name=l180 lab=small}
C {lab_pin.sym} 620 2610 0 1 {name=l181 lab=rel}
C {lab_pin.sym} 620 2640 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2640 0 0 {name=MTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stop reset while held and while en is low} 940 2580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2610 0 1 {name=l183 lab=stop}
C {lab_pin.sym} 880 2640 0 0 {name=l184 lab=hold}
C {lab_pin.sym} 920 2670 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 920 2640 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MTK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stop keeper} 40 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2890 0 1 {name=l187 lab=stopn}
C {lab_pin.sym} -20 2860 0 0 {name=l188 lab=stop}
C {lab_pin.sym} 20 2830 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 2860 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=MTK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stop keeper} 340 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2830 0 1 {name=l191 lab=stopn}
C {lab_pin.sym} 280 2860 0 0 {name=l192 lab=stop}
C {lab_pin.sym} 320 2890 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 320 2860 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MTK3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak stop keeper, long so set and reset win} 640 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2890 0 1 {name=l195 lab=stop}
C {lab_pin.sym} 580 2860 0 0 {name=l196 lab=stopn}
C {lab_pin.sym} 620 2830 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 620 2860 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=MTK4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak stop keeper, long so set and reset win} 940 2800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2830 0 1 {name=l199 lab=stop}
C {lab_pin.sym} 880 2860 0 0 {name=l200 lab=stopn}
C {lab_pin.sym} 920 2890 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 920 2860 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=MIK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, large is low while the swing reads small} 40 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3110 0 1 {name=l203 lab=large}
C {lab_pin.sym} -20 3080 0 0 {name=l204 lab=small}
C {lab_pin.sym} 20 3050 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 20 3080 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3080 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, large is low while the swing reads small} 340 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3050 0 1 {name=l207 lab=large}
C {lab_pin.sym} 280 3080 0 0 {name=l208 lab=small}
C {lab_pin.sym} 320 3110 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 320 3080 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3080 0 0 {name=MRR l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.1 uA restart, a quarter of the search, 0.37 mV/ns into C3} 640 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3110 0 1 {name=l211 lab=rfeed}
C {lab_pin.sym} 580 3080 0 0 {name=l212 lab=gc}
C {lab_pin.sym} 620 3050 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 620 3080 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3080 0 0 {name=MRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restart off until the release} 940 3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3110 0 1 {name=l215 lab=rfeed2}
C {lab_pin.sym} 880 3080 0 0 {name=l216 lab=hold}
C {lab_pin.sym} 920 3050 0 1 {name=l217 lab=rfeed}
C {lab_pin.sym} 920 3080 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MRW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restart while the swing reads below half the target} 40 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3330 0 1 {name=l219 lab=vctl}
C {lab_pin.sym} -20 3300 0 0 {name=l220 lab=large}
C {lab_pin.sym} 20 3270 0 1 {name=l221 lab=rfeed2}
C {lab_pin.sym} 20 3300 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3300 0 0 {name=MSR l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.5 uA search, 1.5 mV/ns into C3, slow enough to land} 340 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3330 0 1 {name=l223 lab=sfeed}
C {lab_pin.sym} 280 3300 0 0 {name=l224 lab=gc}
C {lab_pin.sym} 320 3270 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 320 3300 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3300 0 0 {name=MSE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {search off until the release} 640 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3330 0 1 {name=l227 lab=sfeed2}
C {lab_pin.sym} 580 3300 0 0 {name=l228 lab=hold}
C {lab_pin.sym} 620 3270 0 1 {name=l229 lab=sfeed}
C {lab_pin.sym} 620 3300 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {search off for good once stopped, 45 mV drop through R4} 940 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3330 0 1 {name=l231 lab=vctl}
C {lab_pin.sym} 880 3300 0 0 {name=l232 lab=stop}
C {lab_pin.sym} 920 3270 0 1 {name=l233 lab=sfeed2}
C {lab_pin.sym} 920 3300 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3520 0 0 {name=MSS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start level on while en is low} 40 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3550 0 1 {name=l235 lab=feed}
C {lab_pin.sym} -20 3520 0 0 {name=l236 lab=en}
C {lab_pin.sym} 20 3490 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 20 3520 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 3520 0 0 {name=RST w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm, about 6 uA} 340 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 3490 0 1 {name=l239 lab=feed}
C {lab_pin.sym} 300 3550 0 1 {name=l240 lab=start}
C {sg13g2_pr/rppd.sym} 600 3520 0 0 {name=RSU w=0.5u l=6.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.3 kOhm, start near 0.46 V, so no burst at en with the 32 um pair} 640 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 3490 0 1 {name=l241 lab=start}
C {lab_pin.sym} 600 3550 0 1 {name=l242 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3520 0 0 {name=MST l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start level diode} 940 3460 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3490 0 1 {name=l243 lab=foot}
C {lab_pin.sym} 880 3520 0 0 {name=l244 lab=foot}
C {lab_pin.sym} 920 3550 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 920 3520 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3740 0 0 {name=MSV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vctl at the start level while en is low} 40 3680 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3710 0 1 {name=l247 lab=vctl}
C {lab_pin.sym} -20 3740 0 0 {name=l248 lab=off}
C {lab_pin.sym} 20 3770 0 1 {name=l249 lab=start}
C {lab_pin.sym} 20 3740 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3740 0 0 {name=MSC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {loop filter at the start level on every start} 340 3680 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3710 0 1 {name=l251 lab=comp}
C {lab_pin.sym} 280 3740 0 0 {name=l252 lab=off}
C {lab_pin.sym} 320 3770 0 1 {name=l253 lab=start}
C {lab_pin.sym} 320 3740 0 1 {name=l254 lab=vss}
