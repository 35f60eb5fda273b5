v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VINP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VINN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=SUMP}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=SUMN}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=P1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=P1B}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=P2}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=P2B}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=SIN}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=SINB}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=SCM}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=SCMB}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=SP}
C {ipin.sym} -400 -20 0 0 {name=p20 lab=SPB}
C {ipin.sym} -400 0 0 0 {name=p21 lab=SN}
C {ipin.sym} -400 20 0 0 {name=p22 lab=SNB}
T {One of the four equal units of Cs1} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l23 lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l24 lab=BOTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=TOPP}
C {lab_pin.sym} 220 30 0 1 {name=l26 lab=VCMI}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=P1}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MPT1P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l29 lab=TOPP}
C {lab_pin.sym} 220 150 0 1 {name=l30 lab=VCMI}
C {lab_pin.sym} 180 120 0 0 {name=l31 lab=P1B}
C {lab_pin.sym} 220 120 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=TOPP}
C {lab_pin.sym} 420 30 0 1 {name=l34 lab=SUMP}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPT2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l37 lab=TOPP}
C {lab_pin.sym} 420 150 0 1 {name=l38 lab=SUMP}
C {lab_pin.sym} 380 120 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 420 120 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNIP l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=BOTP}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=VINP}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=SIN}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MPIP l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l45 lab=BOTP}
C {lab_pin.sym} 620 150 0 1 {name=l46 lab=VINP}
C {lab_pin.sym} 580 120 0 0 {name=l47 lab=SINB}
C {lab_pin.sym} 620 120 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNHP l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l49 lab=BOTP}
C {lab_pin.sym} 820 30 0 1 {name=l50 lab=VCM}
C {lab_pin.sym} 780 0 0 0 {name=l51 lab=SCM}
C {lab_pin.sym} 820 0 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MPHP l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l53 lab=BOTP}
C {lab_pin.sym} 820 150 0 1 {name=l54 lab=VCM}
C {lab_pin.sym} 780 120 0 0 {name=l55 lab=SCMB}
C {lab_pin.sym} 820 120 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 lab=BOTP}
C {lab_pin.sym} 1020 30 0 1 {name=l58 lab=VREFP}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=SP}
C {lab_pin.sym} 1020 0 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPSPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l61 lab=BOTP}
C {lab_pin.sym} 1020 150 0 1 {name=l62 lab=VREFP}
C {lab_pin.sym} 980 120 0 0 {name=l63 lab=SPB}
C {lab_pin.sym} 1020 120 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNSNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 lab=BOTP}
C {lab_pin.sym} 1220 30 0 1 {name=l66 lab=VREFN}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=SN}
C {lab_pin.sym} 1220 0 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MPSNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l69 lab=BOTP}
C {lab_pin.sym} 1220 150 0 1 {name=l70 lab=VREFN}
C {lab_pin.sym} 1180 120 0 0 {name=l71 lab=SNB}
C {lab_pin.sym} 1220 120 0 1 {name=l72 lab=VDDA}
C {capa.sym} -100 200 0 0 {name=Cw1P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 0 {name=l73 lab=TOPP}
C {lab_pin.sym} -100 230 0 0 {name=l74 lab=VSSA}
C {capa.sym} -200 200 0 0 {name=Cw2P m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l75 lab=BOTP}
C {lab_pin.sym} -200 230 0 0 {name=l76 lab=VSSA}
C {capa.sym} -300 200 0 0 {name=Cw3P m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 170 0 0 {name=l77 lab=SUMP}
C {lab_pin.sym} -300 230 0 0 {name=l78 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CN model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l79 lab=TOPN}
C {lab_pin.sym} 0 530 0 0 {name=l80 lab=BOTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNT1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l81 lab=TOPN}
C {lab_pin.sym} 220 530 0 1 {name=l82 lab=VCMI}
C {lab_pin.sym} 180 500 0 0 {name=l83 lab=P1}
C {lab_pin.sym} 220 500 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=MPT1N l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l85 lab=TOPN}
C {lab_pin.sym} 220 650 0 1 {name=l86 lab=VCMI}
C {lab_pin.sym} 180 620 0 0 {name=l87 lab=P1B}
C {lab_pin.sym} 220 620 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l89 lab=TOPN}
C {lab_pin.sym} 420 530 0 1 {name=l90 lab=SUMN}
C {lab_pin.sym} 380 500 0 0 {name=l91 lab=P2}
C {lab_pin.sym} 420 500 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=MPT2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l93 lab=TOPN}
C {lab_pin.sym} 420 650 0 1 {name=l94 lab=SUMN}
C {lab_pin.sym} 380 620 0 0 {name=l95 lab=P2B}
C {lab_pin.sym} 420 620 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNIN l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l97 lab=BOTN}
C {lab_pin.sym} 620 530 0 1 {name=l98 lab=VINN}
C {lab_pin.sym} 580 500 0 0 {name=l99 lab=SIN}
C {lab_pin.sym} 620 500 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 620 0 0 {name=MPIN l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l101 lab=BOTN}
C {lab_pin.sym} 620 650 0 1 {name=l102 lab=VINN}
C {lab_pin.sym} 580 620 0 0 {name=l103 lab=SINB}
C {lab_pin.sym} 620 620 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNHN l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l105 lab=BOTN}
C {lab_pin.sym} 820 530 0 1 {name=l106 lab=VCM}
C {lab_pin.sym} 780 500 0 0 {name=l107 lab=SCM}
C {lab_pin.sym} 820 500 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 620 0 0 {name=MPHN l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l109 lab=BOTN}
C {lab_pin.sym} 820 650 0 1 {name=l110 lab=VCM}
C {lab_pin.sym} 780 620 0 0 {name=l111 lab=SCMB}
C {lab_pin.sym} 820 620 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNSPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l113 lab=BOTN}
C {lab_pin.sym} 1020 530 0 1 {name=l114 lab=VREFN}
C {lab_pin.sym} 980 500 0 0 {name=l115 lab=SP}
C {lab_pin.sym} 1020 500 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=MPSPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l117 lab=BOTN}
C {lab_pin.sym} 1020 650 0 1 {name=l118 lab=VREFN}
C {lab_pin.sym} 980 620 0 0 {name=l119 lab=SPB}
C {lab_pin.sym} 1020 620 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNSNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l121 lab=BOTN}
C {lab_pin.sym} 1220 530 0 1 {name=l122 lab=VREFP}
C {lab_pin.sym} 1180 500 0 0 {name=l123 lab=SN}
C {lab_pin.sym} 1220 500 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=MPSNN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l125 lab=BOTN}
C {lab_pin.sym} 1220 650 0 1 {name=l126 lab=VREFP}
C {lab_pin.sym} 1180 620 0 0 {name=l127 lab=SNB}
C {lab_pin.sym} 1220 620 0 1 {name=l128 lab=VDDA}
C {capa.sym} -100 700 0 0 {name=Cw1N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 670 0 0 {name=l129 lab=TOPN}
C {lab_pin.sym} -100 730 0 0 {name=l130 lab=VSSA}
C {capa.sym} -200 700 0 0 {name=Cw2N m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 670 0 0 {name=l131 lab=BOTN}
C {lab_pin.sym} -200 730 0 0 {name=l132 lab=VSSA}
C {capa.sym} -300 700 0 0 {name=Cw3N m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 670 0 0 {name=l133 lab=SUMN}
C {lab_pin.sym} -300 730 0 0 {name=l134 lab=VSSA}
T {c0 is the TopMetal1 plate (PLUS) with far less
parasitic to substrate than the Metal5 plate, so it faces the summing node} -60 -120 0 0 0.2 0.2 {}
T {Top-plate gates work at 0.85 V, where only the PMOS conducts at ss -20 C 1.08 V.
PMOS 4u/0.13u carries about 80 uA with 0.14 V across, against 30 uA needed} 140 -150 0 0 0.2 0.2 {}
T {Mid-rail gates at L=0.35u, where Vt is about 0.15 V lower than at 0.13u.
2u/4u keeps Ron under 8k from 0 to VDDA at ss -20 C} 540 -150 0 0 0.2 0.2 {}
T {VREFP gate PMOS 4u (79 uA), VREFN gate NMOS 4u (67 uA),
with 0.14 V across at ss -20 C} 940 -150 0 0 0.2 0.2 {}
