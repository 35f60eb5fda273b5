v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input_unit: one of the four equal units of Cs1, both sides} -700 -560 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -700 -470 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=VINP}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=VINN}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=VCM}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -700 -290 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -700 -260 0 1 {name=p9 lab=SUMP}
C {iopin.sym} -700 -230 0 1 {name=p10 lab=SUMN}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=P1}
C {ipin.sym} -700 -170 0 0 {name=p12 lab=P1B}
C {ipin.sym} -700 -140 0 0 {name=p13 lab=P2}
C {ipin.sym} -700 -110 0 0 {name=p14 lab=P2B}
C {ipin.sym} -700 -80 0 0 {name=p15 lab=SIN}
C {ipin.sym} -700 -50 0 0 {name=p16 lab=SINB}
C {ipin.sym} -700 -20 0 0 {name=p17 lab=SCM}
C {ipin.sym} -700 10 0 0 {name=p18 lab=SCMB}
C {ipin.sym} -700 40 0 0 {name=p19 lab=SP}
C {ipin.sym} -700 70 0 0 {name=p20 lab=SPB}
C {ipin.sym} -700 100 0 0 {name=p21 lab=SN}
C {ipin.sym} -700 130 0 0 {name=p22 lab=SNB}
T {positive side} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {0.5 pF} 20 -10 0 0 0.2 0.2 {}
T {c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces the summing node} 20 15 0 0 0.15 0.15 {}
N 0 -30 0 -140 {lab=TOPP}
N 0 30 0 140 {lab=BOTP}
N -220 -140 -60 -140 {lab=TOPP}
N -60 -140 0 -140 {lab=TOPP}
N 0 -140 60 -140 {lab=TOPP}
N 60 -140 120 -140 {lab=TOPP}
N 120 -140 280 -140 {lab=TOPP}
N -220 -170 -220 -140 {lab=TOPP}
N -60 -170 -60 -140 {lab=TOPP}
N 120 -170 120 -140 {lab=TOPP}
N 280 -170 280 -140 {lab=TOPP}
C {lab_wire.sym} -140 -140 0 0 {name=l1 lab=TOPP}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 2 0 {name=MNT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 1 {name=l2 lab=P1}
C {lab_pin.sym} -220 -200 0 0 {name=l3 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -200 2 0 {name=MPT1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 1 {name=l4 lab=P1B}
C {lab_pin.sym} -60 -200 0 0 {name=l5 lab=VDDA}
N -220 -230 -220 -260 {lab=VCMI}
N -220 -260 -140 -260 {lab=VCMI}
N -140 -260 -60 -260 {lab=VCMI}
N -60 -260 -60 -230 {lab=VCMI}
C {lab_pin.sym} -140 -260 3 0 {name=l6 lab=VCMI}
T {near 0.85 V only the PMOS conducts at ss -20 C 1.08 V} -260 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -200 2 0 {name=MNT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -200 0 1 {name=l7 lab=P2}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 2 0 {name=MPT2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l9 lab=P2B}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VDDA}
N 120 -230 120 -260 {lab=SUMP}
N 120 -260 200 -260 {lab=SUMP}
N 200 -260 280 -260 {lab=SUMP}
N 280 -260 280 -230 {lab=SUMP}
N 200 -290 200 -260 {lab=SUMP}
C {lab_pin.sym} 280 -260 2 0 {name=l11 lab=SUMP}
T {PMOS 4u/0.13u carries about 80 uA at 0.14 V, 30 uA needed} 100 -380 0 0 0.15 0.15 {}
N -380 140 -220 140 {lab=BOTP}
N -220 140 -60 140 {lab=BOTP}
N -60 140 0 140 {lab=BOTP}
N 0 140 60 140 {lab=BOTP}
N 60 140 100 140 {lab=BOTP}
N 100 140 260 140 {lab=BOTP}
N 260 140 420 140 {lab=BOTP}
N 420 140 580 140 {lab=BOTP}
N 580 140 740 140 {lab=BOTP}
N -380 170 -380 140 {lab=BOTP}
N -220 170 -220 140 {lab=BOTP}
N -60 170 -60 140 {lab=BOTP}
N 100 170 100 140 {lab=BOTP}
N 260 170 260 140 {lab=BOTP}
N 420 170 420 140 {lab=BOTP}
N 580 170 580 140 {lab=BOTP}
N 740 170 740 140 {lab=BOTP}
C {lab_wire.sym} -140 140 0 0 {name=l12 lab=BOTP}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNIP l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 200 0 0 {name=l13 lab=SIN}
C {lab_pin.sym} -380 200 0 1 {name=l14 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 200 0 0 {name=MPIP l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 200 0 0 {name=l15 lab=SINB}
C {lab_pin.sym} -220 200 0 1 {name=l16 lab=VDDA}
N -380 230 -380 260 {lab=VINP}
N -380 260 -300 260 {lab=VINP}
N -300 260 -220 260 {lab=VINP}
N -220 260 -220 230 {lab=VINP}
C {lab_pin.sym} -300 260 1 0 {name=l17 lab=VINP}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 0 {name=MNHP l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 200 0 0 {name=l18 lab=SCM}
C {lab_pin.sym} -60 200 0 1 {name=l19 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MPHP l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l20 lab=SCMB}
C {lab_pin.sym} 100 200 0 1 {name=l21 lab=VDDA}
N -60 230 -60 260 {lab=VCM}
N -60 260 20 260 {lab=VCM}
N 20 260 100 260 {lab=VCM}
N 100 260 100 230 {lab=VCM}
C {lab_pin.sym} 20 260 1 0 {name=l22 lab=VCM}
T {input and hold pass mid-rail, so L 0.35u for a Vt about 0.15 V below that at 0.13u} -420 320 0 0 0.15 0.15 {}
T {2u/4u keeps Ron under 8k from 0 to VDDA at ss -20 C} -420 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l23 lab=SP}
C {lab_pin.sym} 260 200 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPSPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=SPB}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=VDDA}
N 260 230 260 260 {lab=VREFP}
N 260 260 340 260 {lab=VREFP}
N 340 260 420 260 {lab=VREFP}
N 420 260 420 230 {lab=VREFP}
C {lab_pin.sym} 340 260 1 0 {name=l27 lab=VREFP}
T {to VREFP, PMOS 4u passes 79 uA with 0.14 V across at ss -20 C} 220 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MNSNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 200 0 0 {name=l28 lab=SN}
C {lab_pin.sym} 580 200 0 1 {name=l29 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPSNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 0 {name=l30 lab=SNB}
C {lab_pin.sym} 740 200 0 1 {name=l31 lab=VDDA}
N 580 230 580 260 {lab=VREFN}
N 580 260 660 260 {lab=VREFN}
N 660 260 740 260 {lab=VREFN}
N 740 260 740 230 {lab=VREFN}
C {lab_pin.sym} 660 260 1 0 {name=l32 lab=VREFN}
T {to VREFN, NMOS 4u passes 67 uA with 0.14 V across at ss -20 C} 540 345 0 0 0.15 0.15 {}
C {capa.sym} 60 -80 0 0 {name=Cw1P m=1 value=2f}
N 60 -110 60 -140 {lab=TOPP}
C {lab_pin.sym} 60 -50 3 0 {name=l33 lab=VSSA}
C {capa.sym} 60 80 2 0 {name=Cw2P m=1 value=3f}
N 60 110 60 140 {lab=BOTP}
C {lab_pin.sym} 60 50 1 0 {name=l34 lab=VSSA}
C {capa.sym} 200 -320 2 0 {name=Cw3P m=1 value=3f}
C {lab_pin.sym} 200 -350 1 0 {name=l35 lab=VSSA}
T {wire loads, estimated} 80 -100 0 0 0.15 0.15 {}
T {negative side} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
T {0.5 pF} 1320 -10 0 0 0.2 0.2 {}
T {c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces the summing node} 1320 15 0 0 0.15 0.15 {}
N 1300 -30 1300 -140 {lab=TOPN}
N 1300 30 1300 140 {lab=BOTN}
N 1080 -140 1240 -140 {lab=TOPN}
N 1240 -140 1300 -140 {lab=TOPN}
N 1300 -140 1360 -140 {lab=TOPN}
N 1360 -140 1420 -140 {lab=TOPN}
N 1420 -140 1580 -140 {lab=TOPN}
N 1080 -170 1080 -140 {lab=TOPN}
N 1240 -170 1240 -140 {lab=TOPN}
N 1420 -170 1420 -140 {lab=TOPN}
N 1580 -170 1580 -140 {lab=TOPN}
C {lab_wire.sym} 1160 -140 0 0 {name=l101 lab=TOPN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 2 0 {name=MNT1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 1 {name=l102 lab=P1}
C {lab_pin.sym} 1080 -200 0 0 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 2 0 {name=MPT1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 1 {name=l104 lab=P1B}
C {lab_pin.sym} 1240 -200 0 0 {name=l105 lab=VDDA}
N 1080 -230 1080 -260 {lab=VCMI}
N 1080 -260 1160 -260 {lab=VCMI}
N 1160 -260 1240 -260 {lab=VCMI}
N 1240 -260 1240 -230 {lab=VCMI}
C {lab_pin.sym} 1160 -260 3 0 {name=l106 lab=VCMI}
T {near 0.85 V only the PMOS conducts at ss -20 C 1.08 V} 1040 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 2 0 {name=MNT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -200 0 1 {name=l107 lab=P2}
C {lab_pin.sym} 1420 -200 0 0 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 2 0 {name=MPT2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -200 0 1 {name=l109 lab=P2B}
C {lab_pin.sym} 1580 -200 0 0 {name=l110 lab=VDDA}
N 1420 -230 1420 -260 {lab=SUMN}
N 1420 -260 1500 -260 {lab=SUMN}
N 1500 -260 1580 -260 {lab=SUMN}
N 1580 -260 1580 -230 {lab=SUMN}
N 1500 -290 1500 -260 {lab=SUMN}
C {lab_pin.sym} 1580 -260 2 0 {name=l111 lab=SUMN}
T {PMOS 4u/0.13u carries about 80 uA at 0.14 V, 30 uA needed} 1400 -380 0 0 0.15 0.15 {}
N 920 140 1080 140 {lab=BOTN}
N 1080 140 1240 140 {lab=BOTN}
N 1240 140 1300 140 {lab=BOTN}
N 1300 140 1360 140 {lab=BOTN}
N 1360 140 1400 140 {lab=BOTN}
N 1400 140 1560 140 {lab=BOTN}
N 1560 140 1720 140 {lab=BOTN}
N 1720 140 1880 140 {lab=BOTN}
N 1880 140 2040 140 {lab=BOTN}
N 920 170 920 140 {lab=BOTN}
N 1080 170 1080 140 {lab=BOTN}
N 1240 170 1240 140 {lab=BOTN}
N 1400 170 1400 140 {lab=BOTN}
N 1560 170 1560 140 {lab=BOTN}
N 1720 170 1720 140 {lab=BOTN}
N 1880 170 1880 140 {lab=BOTN}
N 2040 170 2040 140 {lab=BOTN}
C {lab_wire.sym} 1160 140 0 0 {name=l112 lab=BOTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNIN l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l113 lab=SIN}
C {lab_pin.sym} 920 200 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=MPIN l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 200 0 0 {name=l115 lab=SINB}
C {lab_pin.sym} 1080 200 0 1 {name=l116 lab=VDDA}
N 920 230 920 260 {lab=VINN}
N 920 260 1000 260 {lab=VINN}
N 1000 260 1080 260 {lab=VINN}
N 1080 260 1080 230 {lab=VINN}
C {lab_pin.sym} 1000 260 1 0 {name=l117 lab=VINN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=MNHN l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 200 0 0 {name=l118 lab=SCM}
C {lab_pin.sym} 1240 200 0 1 {name=l119 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 200 0 0 {name=MPHN l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 200 0 0 {name=l120 lab=SCMB}
C {lab_pin.sym} 1400 200 0 1 {name=l121 lab=VDDA}
N 1240 230 1240 260 {lab=VCM}
N 1240 260 1320 260 {lab=VCM}
N 1320 260 1400 260 {lab=VCM}
N 1400 260 1400 230 {lab=VCM}
C {lab_pin.sym} 1320 260 1 0 {name=l122 lab=VCM}
T {input and hold pass mid-rail, so L 0.35u for a Vt about 0.15 V below that at 0.13u} 880 320 0 0 0.15 0.15 {}
T {2u/4u keeps Ron under 8k from 0 to VDDA at ss -20 C} 880 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=MNSPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 200 0 0 {name=l123 lab=SP}
C {lab_pin.sym} 1560 200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPSPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l125 lab=SPB}
C {lab_pin.sym} 1720 200 0 1 {name=l126 lab=VDDA}
N 1560 230 1560 260 {lab=VREFN}
N 1560 260 1640 260 {lab=VREFN}
N 1640 260 1720 260 {lab=VREFN}
N 1720 260 1720 230 {lab=VREFN}
C {lab_pin.sym} 1640 260 1 0 {name=l127 lab=VREFN}
T {to VREFN, NMOS 4u passes 67 uA with 0.14 V across at ss -20 C} 1520 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 200 0 0 {name=MNSNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 200 0 0 {name=l128 lab=SN}
C {lab_pin.sym} 1880 200 0 1 {name=l129 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=MPSNN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 200 0 0 {name=l130 lab=SNB}
C {lab_pin.sym} 2040 200 0 1 {name=l131 lab=VDDA}
N 1880 230 1880 260 {lab=VREFP}
N 1880 260 1960 260 {lab=VREFP}
N 1960 260 2040 260 {lab=VREFP}
N 2040 260 2040 230 {lab=VREFP}
C {lab_pin.sym} 1960 260 1 0 {name=l132 lab=VREFP}
T {to VREFP, PMOS 4u passes 79 uA with 0.14 V across at ss -20 C} 1840 345 0 0 0.15 0.15 {}
C {capa.sym} 1360 -80 0 0 {name=Cw1N m=1 value=2f}
N 1360 -110 1360 -140 {lab=TOPN}
C {lab_pin.sym} 1360 -50 3 0 {name=l133 lab=VSSA}
C {capa.sym} 1360 80 2 0 {name=Cw2N m=1 value=3f}
N 1360 110 1360 140 {lab=BOTN}
C {lab_pin.sym} 1360 50 1 0 {name=l134 lab=VSSA}
C {capa.sym} 1500 -320 2 0 {name=Cw3N m=1 value=3f}
C {lab_pin.sym} 1500 -350 1 0 {name=l135 lab=VSSA}
T {wire loads, estimated} 1380 -100 0 0 0.15 0.15 {}
