v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {branch2: Cs2 of the second integrator, both sides} -700 -560 0 0 0.3 0.3 {}
C {iopin.sym} -700 -500 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -700 -470 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=INN}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -700 -290 0 1 {name=p8 lab=SUMP}
C {iopin.sym} -700 -260 0 1 {name=p9 lab=SUMN}
C {ipin.sym} -700 -230 0 0 {name=p10 lab=P1}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=P1B}
C {ipin.sym} -700 -170 0 0 {name=p12 lab=P2}
C {ipin.sym} -700 -140 0 0 {name=p13 lab=P2B}
C {ipin.sym} -700 -110 0 0 {name=p14 lab=P1D}
C {ipin.sym} -700 -80 0 0 {name=p15 lab=P1DB}
C {ipin.sym} -700 -50 0 0 {name=p16 lab=SP}
C {ipin.sym} -700 -20 0 0 {name=p17 lab=SPB}
C {ipin.sym} -700 10 0 0 {name=p18 lab=SN}
C {ipin.sym} -700 40 0 0 {name=p19 lab=SNB}
T {positive side} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
T {0.25 pF} 20 -10 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 2 0 {name=MNT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 1 {name=l2 lab=P1}
C {lab_pin.sym} -220 -200 0 0 {name=l3 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -200 2 0 {name=MPT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 1 {name=l4 lab=P1B}
C {lab_pin.sym} -60 -200 0 0 {name=l5 lab=VDDA}
N -220 -230 -220 -260 {lab=VCMI}
N -220 -260 -140 -260 {lab=VCMI}
N -140 -260 -60 -260 {lab=VCMI}
N -60 -260 -60 -230 {lab=VCMI}
C {lab_pin.sym} -140 -260 3 0 {name=l6 lab=VCMI}
T {near 0.85 V only the PMOS conducts at ss -20 C 1.08 V} -260 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -200 2 0 {name=MNT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -200 0 1 {name=l7 lab=P2}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 2 0 {name=MPT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 1 {name=l9 lab=P2B}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=VDDA}
N 120 -230 120 -260 {lab=SUMP}
N 120 -260 200 -260 {lab=SUMP}
N 200 -260 280 -260 {lab=SUMP}
N 280 -260 280 -230 {lab=SUMP}
N 200 -290 200 -260 {lab=SUMP}
C {lab_pin.sym} 280 -260 2 0 {name=l11 lab=SUMP}
T {PMOS 2u/0.13u carries about 40 uA with 0.14 V across at 0.85 V, ss -20 C} 100 -380 0 0 0.15 0.15 {}
N -380 140 -220 140 {lab=BOTP}
N -220 140 -60 140 {lab=BOTP}
N -60 140 0 140 {lab=BOTP}
N 0 140 60 140 {lab=BOTP}
N 60 140 100 140 {lab=BOTP}
N 100 140 260 140 {lab=BOTP}
N 260 140 420 140 {lab=BOTP}
N -380 170 -380 140 {lab=BOTP}
N -220 170 -220 140 {lab=BOTP}
N -60 170 -60 140 {lab=BOTP}
N 100 170 100 140 {lab=BOTP}
N 260 170 260 140 {lab=BOTP}
N 420 170 420 140 {lab=BOTP}
C {lab_wire.sym} -140 140 0 0 {name=l12 lab=BOTP}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MNIP l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 200 0 0 {name=l13 lab=P1D}
C {lab_pin.sym} -380 200 0 1 {name=l14 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 200 0 0 {name=MPIP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 200 0 0 {name=l15 lab=P1DB}
C {lab_pin.sym} -220 200 0 1 {name=l16 lab=VDDA}
N -380 230 -380 260 {lab=INP}
N -380 260 -300 260 {lab=INP}
N -300 260 -220 260 {lab=INP}
N -220 260 -220 230 {lab=INP}
C {lab_pin.sym} -300 260 1 0 {name=l17 lab=INP}
T {L 0.35u passes 0.2 to 1.0 V, Ron under 16k gives 4 ns with 0.25 pF} -420 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 200 0 0 {name=MNSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 200 0 0 {name=l23 lab=SP}
C {lab_pin.sym} -60 200 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MPSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 200 0 0 {name=l25 lab=SPB}
C {lab_pin.sym} 100 200 0 1 {name=l26 lab=VDDA}
N -60 230 -60 260 {lab=VREFP}
N -60 260 20 260 {lab=VREFP}
N 20 260 100 260 {lab=VREFP}
N 100 260 100 230 {lab=VREFP}
C {lab_pin.sym} 20 260 1 0 {name=l27 lab=VREFP}
T {to VREFP, PMOS 2u passes 40 uA with 0.14 V across at ss -20 C} -100 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNSNP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=SN}
C {lab_pin.sym} 260 200 0 1 {name=l29 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=SNB}
C {lab_pin.sym} 420 200 0 1 {name=l31 lab=VDDA}
N 260 230 260 260 {lab=VREFN}
N 260 260 340 260 {lab=VREFN}
N 340 260 420 260 {lab=VREFN}
N 420 260 420 230 {lab=VREFN}
C {lab_pin.sym} 340 260 1 0 {name=l32 lab=VREFN}
T {to VREFN, NMOS 3u passes 56 uA with 0.14 V across at ss -20 C} 220 345 0 0 0.15 0.15 {}
C {capa.sym} 60 -80 0 0 {name=Cw1P m=1 value=2f}
N 60 -110 60 -140 {lab=TOPP}
C {lab_pin.sym} 60 -50 3 0 {name=l33 lab=VSSA}
C {capa.sym} 60 80 2 0 {name=Cw2P m=1 value=2f}
N 60 110 60 140 {lab=BOTP}
C {lab_pin.sym} 60 50 1 0 {name=l34 lab=VSSA}
C {capa.sym} 200 -320 2 0 {name=Cw3P m=1 value=3f}
C {lab_pin.sym} 200 -350 1 0 {name=l35 lab=VSSA}
T {wire loads, estimated} 80 -100 0 0 0.15 0.15 {}
T {negative side} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CN model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
T {0.25 pF} 1020 -10 0 0 0.2 0.2 {}
T {c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces the summing node} 1020 15 0 0 0.15 0.15 {}
N 1000 -30 1000 -140 {lab=TOPN}
N 1000 30 1000 140 {lab=BOTN}
N 780 -140 940 -140 {lab=TOPN}
N 940 -140 1000 -140 {lab=TOPN}
N 1000 -140 1060 -140 {lab=TOPN}
N 1060 -140 1120 -140 {lab=TOPN}
N 1120 -140 1280 -140 {lab=TOPN}
N 780 -170 780 -140 {lab=TOPN}
N 940 -170 940 -140 {lab=TOPN}
N 1120 -170 1120 -140 {lab=TOPN}
N 1280 -170 1280 -140 {lab=TOPN}
C {lab_wire.sym} 860 -140 0 0 {name=l101 lab=TOPN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 2 0 {name=MNT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=l102 lab=P1}
C {lab_pin.sym} 780 -200 0 0 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 2 0 {name=MPT1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 1 {name=l104 lab=P1B}
C {lab_pin.sym} 940 -200 0 0 {name=l105 lab=VDDA}
N 780 -230 780 -260 {lab=VCMI}
N 780 -260 860 -260 {lab=VCMI}
N 860 -260 940 -260 {lab=VCMI}
N 940 -260 940 -230 {lab=VCMI}
C {lab_pin.sym} 860 -260 3 0 {name=l106 lab=VCMI}
T {near 0.85 V only the PMOS conducts at ss -20 C 1.08 V} 740 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -200 2 0 {name=MNT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -200 0 1 {name=l107 lab=P2}
C {lab_pin.sym} 1120 -200 0 0 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 2 0 {name=MPT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -200 0 1 {name=l109 lab=P2B}
C {lab_pin.sym} 1280 -200 0 0 {name=l110 lab=VDDA}
N 1120 -230 1120 -260 {lab=SUMN}
N 1120 -260 1200 -260 {lab=SUMN}
N 1200 -260 1280 -260 {lab=SUMN}
N 1280 -260 1280 -230 {lab=SUMN}
N 1200 -290 1200 -260 {lab=SUMN}
C {lab_pin.sym} 1280 -260 2 0 {name=l111 lab=SUMN}
T {PMOS 2u/0.13u carries about 40 uA with 0.14 V across at 0.85 V, ss -20 C} 1100 -380 0 0 0.15 0.15 {}
N 620 140 780 140 {lab=BOTN}
N 780 140 940 140 {lab=BOTN}
N 940 140 1000 140 {lab=BOTN}
N 1000 140 1060 140 {lab=BOTN}
N 1060 140 1100 140 {lab=BOTN}
N 1100 140 1260 140 {lab=BOTN}
N 1260 140 1420 140 {lab=BOTN}
N 620 170 620 140 {lab=BOTN}
N 780 170 780 140 {lab=BOTN}
N 940 170 940 140 {lab=BOTN}
N 1100 170 1100 140 {lab=BOTN}
N 1260 170 1260 140 {lab=BOTN}
N 1420 170 1420 140 {lab=BOTN}
C {lab_wire.sym} 860 140 0 0 {name=l112 lab=BOTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNIN l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l113 lab=P1D}
C {lab_pin.sym} 620 200 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=MPIN l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 200 0 0 {name=l115 lab=P1DB}
C {lab_pin.sym} 780 200 0 1 {name=l116 lab=VDDA}
N 620 230 620 260 {lab=INN}
N 620 260 700 260 {lab=INN}
N 700 260 780 260 {lab=INN}
N 780 260 780 230 {lab=INN}
C {lab_pin.sym} 700 260 1 0 {name=l117 lab=INN}
T {L 0.35u passes 0.2 to 1.0 V, Ron under 16k gives 4 ns with 0.25 pF} 580 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MNSPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 200 0 0 {name=l123 lab=SP}
C {lab_pin.sym} 940 200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MPSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 200 0 0 {name=l125 lab=SPB}
C {lab_pin.sym} 1100 200 0 1 {name=l126 lab=VDDA}
N 940 230 940 260 {lab=VREFN}
N 940 260 1020 260 {lab=VREFN}
N 1020 260 1100 260 {lab=VREFN}
N 1100 260 1100 230 {lab=VREFN}
C {lab_pin.sym} 1020 260 1 0 {name=l127 lab=VREFN}
T {to VREFN, NMOS 3u passes 56 uA with 0.14 V across at ss -20 C} 900 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=MNSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l128 lab=SN}
C {lab_pin.sym} 1260 200 0 1 {name=l129 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPSNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l130 lab=SNB}
C {lab_pin.sym} 1420 200 0 1 {name=l131 lab=VDDA}
N 1260 230 1260 260 {lab=VREFP}
N 1260 260 1340 260 {lab=VREFP}
N 1340 260 1420 260 {lab=VREFP}
N 1420 260 1420 230 {lab=VREFP}
C {lab_pin.sym} 1340 260 1 0 {name=l132 lab=VREFP}
T {to VREFP, PMOS 2u passes 40 uA with 0.14 V across at ss -20 C} 1220 345 0 0 0.15 0.15 {}
C {capa.sym} 1060 -80 0 0 {name=Cw1N m=1 value=2f}
N 1060 -110 1060 -140 {lab=TOPN}
C {lab_pin.sym} 1060 -50 3 0 {name=l133 lab=VSSA}
C {capa.sym} 1060 80 2 0 {name=Cw2N m=1 value=2f}
N 1060 110 1060 140 {lab=BOTN}
C {lab_pin.sym} 1060 50 1 0 {name=l134 lab=VSSA}
C {capa.sym} 1200 -320 2 0 {name=Cw3N m=1 value=3f}
C {lab_pin.sym} 1200 -350 1 0 {name=l135 lab=VSSA}
T {wire loads, estimated} 1080 -100 0 0 0.15 0.15 {}
