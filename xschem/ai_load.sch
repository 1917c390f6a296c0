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
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vtune}
C {ipin.sym} -400 -50 0 0 {name=p5 lab=range}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2p l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower Vgs 0.60 V or less at slow_cold, I0/2 of 0.775 mA, bulk on source} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2n l=0.13u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower Vgs 0.60 V or less at slow_cold, I0/2 of 0.775 mA, bulk on source} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=g_n}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=out_n}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cxp model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {250 fF gate boost keeps C_g/C low} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=g_p}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cxn model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {250 fF gate boost keeps C_g/C low} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=g_n}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RAp w=0.5u l=128u model=rppd body=vss spiceprefix=X b=0 m=1}
T {range-A segment, 67 kOhm, bottom of range A} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 250 0 1 {name=l14 lab=mid_p}
C {sg13g2_pr/rppd.sym} 300 220 0 0 {name=RAn w=0.5u l=128u model=rppd body=vss spiceprefix=X b=0 m=1}
T {range-A segment, 67 kOhm, bottom of range A} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 250 0 1 {name=l16 lab=mid_n}
C {sg13g2_pr/rppd.sym} 600 220 0 0 {name=RBp w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {range-B segment, 10.5 kOhm} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 190 0 1 {name=l17 lab=mid_p}
C {lab_pin.sym} 600 250 0 1 {name=l18 lab=g_p}
C {sg13g2_pr/rppd.sym} 900 220 0 0 {name=RBn w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {range-B segment, 10.5 kOhm} 940 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 190 0 1 {name=l19 lab=mid_n}
C {lab_pin.sym} 900 250 0 1 {name=l20 lab=g_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MSp l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range switch, 300 Ohm, source on vdd} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=mid_p}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=rangeb}
C {lab_pin.sym} 20 410 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MSn l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range switch, 300 Ohm, source on vdd} 340 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l25 lab=mid_n}
C {lab_pin.sym} 280 440 0 0 {name=l26 lab=rangeb}
C {lab_pin.sym} 320 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MTAp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, top of range A at slow_hot} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 1 {name=l29 lab=mid_p}
C {lab_pin.sym} 580 440 0 0 {name=l30 lab=ta_p}
C {lab_pin.sym} 620 410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 440 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MTAn l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, top of range A at slow_hot} 940 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l33 lab=mid_n}
C {lab_pin.sym} 880 440 0 0 {name=l34 lab=ta_n}
C {lab_pin.sym} 920 410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 440 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MTBp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, 12 um lifts range B's top} 40 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=g_p}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=tb_p}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=mid_p}
C {lab_pin.sym} 20 660 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MTBn l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, 12 um lifts range B's top} 340 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 690 0 1 {name=l41 lab=g_n}
C {lab_pin.sym} 280 660 0 0 {name=l42 lab=tb_n}
C {lab_pin.sym} 320 630 0 1 {name=l43 lab=mid_n}
C {lab_pin.sym} 320 660 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 660 0 0 {name=RTAp w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm lets the gate follow the channel} 640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 630 0 1 {name=l45 lab=vp}
C {lab_pin.sym} 600 690 0 1 {name=l46 lab=ta_p}
C {sg13g2_pr/rppd.sym} 900 660 0 0 {name=RTAn w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm lets the gate follow the channel} 940 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 630 0 1 {name=l47 lab=vp}
C {lab_pin.sym} 900 690 0 1 {name=l48 lab=ta_n}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RTBp w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm lets the gate follow the channel} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 850 0 1 {name=l49 lab=vp}
C {lab_pin.sym} 0 910 0 1 {name=l50 lab=tb_p}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=RTBn w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 kOhm lets the gate follow the channel} 340 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 850 0 1 {name=l51 lab=vp}
C {lab_pin.sym} 300 910 0 1 {name=l52 lab=tb_n}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=CAp1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 640 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 850 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 600 910 0 1 {name=l54 lab=ta_p}
C {sg13g2_pr/cap_cmim.sym} 900 880 0 0 {name=CAp2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 940 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 850 0 1 {name=l55 lab=mid_p}
C {lab_pin.sym} 900 910 0 1 {name=l56 lab=ta_p}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CAn1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 40 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 0 1130 0 1 {name=l58 lab=ta_n}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CAn2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 340 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1070 0 1 {name=l59 lab=mid_n}
C {lab_pin.sym} 300 1130 0 1 {name=l60 lab=ta_n}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CBp1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 640 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1070 0 1 {name=l61 lab=mid_p}
C {lab_pin.sym} 600 1130 0 1 {name=l62 lab=tb_p}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CBp2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 940 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1070 0 1 {name=l63 lab=g_p}
C {lab_pin.sym} 900 1130 0 1 {name=l64 lab=tb_p}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CBn1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 40 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1290 0 1 {name=l65 lab=mid_n}
C {lab_pin.sym} 0 1350 0 1 {name=l66 lab=tb_n}
C {sg13g2_pr/cap_cmim.sym} 300 1320 0 0 {name=CBn2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {gate at the channel midpoint} 340 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1290 0 1 {name=l67 lab=g_n}
C {lab_pin.sym} 300 1350 0 1 {name=l68 lab=tb_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vdd-referenced replica of the triode devices} 640 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1350 0 1 {name=l69 lab=vp}
C {lab_pin.sym} 580 1320 0 0 {name=l70 lab=vp}
C {lab_pin.sym} 620 1290 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 1320 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=MV l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {converter, weak so the triodes stay off at vtune 0.2 V} 940 1260 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1290 0 1 {name=l73 lab=vp}
C {lab_pin.sym} 880 1320 0 0 {name=l74 lab=vtune}
C {lab_pin.sym} 920 1350 0 1 {name=l75 lab=sv}
C {lab_pin.sym} 920 1320 0 1 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1540 0 0 {name=RS w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm, 35 uA at vtune 1.0 V at tt} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1510 0 1 {name=l77 lab=sv}
C {lab_pin.sym} 0 1570 0 1 {name=l78 lab=se}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=ME l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {converter off while en is low} 340 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1510 0 1 {name=l79 lab=se}
C {lab_pin.sym} 280 1540 0 0 {name=l80 lab=en}
C {lab_pin.sym} 320 1570 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 320 1540 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MIp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range inverter} 640 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 1 {name=l83 lab=rangeb}
C {lab_pin.sym} 580 1540 0 0 {name=l84 lab=range}
C {lab_pin.sym} 620 1510 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 620 1540 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MIn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range inverter} 940 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1510 0 1 {name=l87 lab=rangeb}
C {lab_pin.sym} 880 1540 0 0 {name=l88 lab=range}
C {lab_pin.sym} 920 1570 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 920 1540 0 1 {name=l90 lab=vss}
