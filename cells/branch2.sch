v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=SUMN}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=P1D}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=P1DB}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=SP}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=SPB}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=SN}
C {ipin.sym} -400 -40 0 0 {name=p19 lab=SNB}
T {Cs2 of the second integrator} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l20 lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l21 lab=BOTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l22 lab=TOPP}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=VCMI}
C {lab_pin.sym} 180 0 0 0 {name=l24 lab=P1}
C {lab_pin.sym} 220 0 0 1 {name=l25 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MPT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l26 lab=TOPP}
C {lab_pin.sym} 220 150 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 180 120 0 0 {name=l28 lab=P1B}
C {lab_pin.sym} 220 120 0 1 {name=l29 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l30 lab=TOPP}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=SUMP}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=P2}
C {lab_pin.sym} 420 0 0 1 {name=l33 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MPT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l34 lab=TOPP}
C {lab_pin.sym} 420 150 0 1 {name=l35 lab=SUMP}
C {lab_pin.sym} 380 120 0 0 {name=l36 lab=P2B}
C {lab_pin.sym} 420 120 0 1 {name=l37 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNIP l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l38 lab=BOTP}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=P1D}
C {lab_pin.sym} 620 0 0 1 {name=l41 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MPIP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l42 lab=BOTP}
C {lab_pin.sym} 620 150 0 1 {name=l43 lab=INP}
C {lab_pin.sym} 580 120 0 0 {name=l44 lab=P1DB}
C {lab_pin.sym} 620 120 0 1 {name=l45 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l46 lab=BOTP}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=VREFP}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=SP}
C {lab_pin.sym} 820 0 0 1 {name=l49 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MPSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l50 lab=BOTP}
C {lab_pin.sym} 820 150 0 1 {name=l51 lab=VREFP}
C {lab_pin.sym} 780 120 0 0 {name=l52 lab=SPB}
C {lab_pin.sym} 820 120 0 1 {name=l53 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNSNP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l54 lab=BOTP}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=VREFN}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=SN}
C {lab_pin.sym} 1020 0 0 1 {name=l57 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l58 lab=BOTP}
C {lab_pin.sym} 1020 150 0 1 {name=l59 lab=VREFN}
C {lab_pin.sym} 980 120 0 0 {name=l60 lab=SNB}
C {lab_pin.sym} 1020 120 0 1 {name=l61 lab=VDDA}
C {capa.sym} -100 200 0 0 {name=Cw1P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 0 {name=l62 lab=TOPP}
C {lab_pin.sym} -100 230 0 0 {name=l63 lab=VSSA}
C {capa.sym} -200 200 0 0 {name=Cw2P m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l64 lab=BOTP}
C {lab_pin.sym} -200 230 0 0 {name=l65 lab=VSSA}
C {capa.sym} -300 200 0 0 {name=Cw3P m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 170 0 0 {name=l66 lab=SUMP}
C {lab_pin.sym} -300 230 0 0 {name=l67 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CN model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l68 lab=TOPN}
C {lab_pin.sym} 0 530 0 0 {name=l69 lab=BOTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l70 lab=TOPN}
C {lab_pin.sym} 220 530 0 1 {name=l71 lab=VCMI}
C {lab_pin.sym} 180 500 0 0 {name=l72 lab=P1}
C {lab_pin.sym} 220 500 0 1 {name=l73 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=MPT1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l74 lab=TOPN}
C {lab_pin.sym} 220 650 0 1 {name=l75 lab=VCMI}
C {lab_pin.sym} 180 620 0 0 {name=l76 lab=P1B}
C {lab_pin.sym} 220 620 0 1 {name=l77 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l78 lab=TOPN}
C {lab_pin.sym} 420 530 0 1 {name=l79 lab=SUMN}
C {lab_pin.sym} 380 500 0 0 {name=l80 lab=P2}
C {lab_pin.sym} 420 500 0 1 {name=l81 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=MPT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l82 lab=TOPN}
C {lab_pin.sym} 420 650 0 1 {name=l83 lab=SUMN}
C {lab_pin.sym} 380 620 0 0 {name=l84 lab=P2B}
C {lab_pin.sym} 420 620 0 1 {name=l85 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNIN l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l86 lab=BOTN}
C {lab_pin.sym} 620 530 0 1 {name=l87 lab=INN}
C {lab_pin.sym} 580 500 0 0 {name=l88 lab=P1D}
C {lab_pin.sym} 620 500 0 1 {name=l89 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 620 0 0 {name=MPIN l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l90 lab=BOTN}
C {lab_pin.sym} 620 650 0 1 {name=l91 lab=INN}
C {lab_pin.sym} 580 620 0 0 {name=l92 lab=P1DB}
C {lab_pin.sym} 620 620 0 1 {name=l93 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNSPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l94 lab=BOTN}
C {lab_pin.sym} 820 530 0 1 {name=l95 lab=VREFN}
C {lab_pin.sym} 780 500 0 0 {name=l96 lab=SP}
C {lab_pin.sym} 820 500 0 1 {name=l97 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 620 0 0 {name=MPSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l98 lab=BOTN}
C {lab_pin.sym} 820 650 0 1 {name=l99 lab=VREFN}
C {lab_pin.sym} 780 620 0 0 {name=l100 lab=SPB}
C {lab_pin.sym} 820 620 0 1 {name=l101 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MNSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l102 lab=BOTN}
C {lab_pin.sym} 1020 530 0 1 {name=l103 lab=VREFP}
C {lab_pin.sym} 980 500 0 0 {name=l104 lab=SN}
C {lab_pin.sym} 1020 500 0 1 {name=l105 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=MPSNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l106 lab=BOTN}
C {lab_pin.sym} 1020 650 0 1 {name=l107 lab=VREFP}
C {lab_pin.sym} 980 620 0 0 {name=l108 lab=SNB}
C {lab_pin.sym} 1020 620 0 1 {name=l109 lab=VDDA}
C {capa.sym} -100 700 0 0 {name=Cw1N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 670 0 0 {name=l110 lab=TOPN}
C {lab_pin.sym} -100 730 0 0 {name=l111 lab=VSSA}
C {capa.sym} -200 700 0 0 {name=Cw2N m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 670 0 0 {name=l112 lab=BOTN}
C {lab_pin.sym} -200 730 0 0 {name=l113 lab=VSSA}
C {capa.sym} -300 700 0 0 {name=Cw3N m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 670 0 0 {name=l114 lab=SUMN}
C {lab_pin.sym} -300 730 0 0 {name=l115 lab=VSSA}
T {c0 is the TopMetal1 plate (PLUS) with far less
parasitic to substrate than the Metal5 plate, so it faces the summing node} -60 -120 0 0 0.2 0.2 {}
T {Top-plate PMOS 2u/0.13u carries about 40 uA
with 0.14 V across at 0.85 V, ss -20 C} 140 -150 0 0 0.2 0.2 {}
T {Sampling gate at L=0.35u passes 0.2 to 1.0 V.
Ron under 16k, 4 ns with 0.25 pF} 540 -150 0 0 0.2 0.2 {}
T {VREFP gate PMOS 2u (40 uA), VREFN gate NMOS 3u (56 uA),
with 0.14 V across at ss -20 C} 740 -150 0 0 0.2 0.2 {}
