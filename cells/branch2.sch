v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cs2 of the second integrator} -400 -530 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=VCMI}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=SUMP}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=SUMN}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 -280 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -260 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 -240 0 0 {name=p14 lab=P1D}
C {ipin.sym} -400 -220 0 0 {name=p15 lab=P1DB}
C {ipin.sym} -400 -200 0 0 {name=p16 lab=SP}
C {ipin.sym} -400 -180 0 0 {name=p17 lab=SPB}
C {ipin.sym} -400 -160 0 0 {name=p18 lab=SN}
C {ipin.sym} -400 -140 0 0 {name=p19 lab=SNB}
T {sampling capacitors} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOPP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOTP}
T {c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces SUMP} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CN model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=TOPN}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=BOTN}
T {top-plate switches} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=TOPP}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=P1}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=VCMI}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=VSSA}
T {PMOS 2u/0.13u carries about 40 uA with 0.14 V across at 0.85 V, ss -20 C} 45 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPT1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l9 lab=VCMI}
C {lab_pin.sym} 340 260 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 380 230 0 1 {name=l11 lab=TOPP}
C {lab_pin.sym} 380 260 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l13 lab=TOPP}
C {lab_pin.sym} 700 260 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 740 290 0 1 {name=l15 lab=SUMP}
C {lab_pin.sym} 740 260 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPT2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l17 lab=SUMP}
C {lab_pin.sym} 1060 260 0 0 {name=l18 lab=P2B}
C {lab_pin.sym} 1100 230 0 1 {name=l19 lab=TOPP}
C {lab_pin.sym} 1100 260 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MNT1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l21 lab=TOPN}
C {lab_pin.sym} 1420 260 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 1460 290 0 1 {name=l23 lab=VCMI}
C {lab_pin.sym} 1460 260 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPT1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l25 lab=VCMI}
C {lab_pin.sym} 1780 260 0 0 {name=l26 lab=P1B}
C {lab_pin.sym} 1820 230 0 1 {name=l27 lab=TOPN}
C {lab_pin.sym} 1820 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNT2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=TOPN}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=P2}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=SUMN}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPT2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l33 lab=SUMN}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=P2B}
C {lab_pin.sym} 380 490 0 1 {name=l35 lab=TOPN}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=VDDA}
T {input switches} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNIP l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=BOTP}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=P1D}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=INP}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=VSSA}
T {L 0.35u passes 0.2 to 1.0 V, Ron under 16k gives 4 ns with 0.25 pF} 45 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPIP l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 340 780 0 0 {name=l42 lab=P1DB}
C {lab_pin.sym} 380 750 0 1 {name=l43 lab=BOTP}
C {lab_pin.sym} 380 780 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MNIN l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l45 lab=BOTN}
C {lab_pin.sym} 700 780 0 0 {name=l46 lab=P1D}
C {lab_pin.sym} 740 810 0 1 {name=l47 lab=INN}
C {lab_pin.sym} 740 780 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPIN l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l49 lab=INN}
C {lab_pin.sym} 1060 780 0 0 {name=l50 lab=P1DB}
C {lab_pin.sym} 1100 750 0 1 {name=l51 lab=BOTN}
C {lab_pin.sym} 1100 780 0 1 {name=l52 lab=VDDA}
T {reference switches} -40 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l53 lab=BOTP}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=SP}
C {lab_pin.sym} 20 1070 0 1 {name=l55 lab=VREFP}
C {lab_pin.sym} 20 1040 0 1 {name=l56 lab=VSSA}
T {VREFP gate, PMOS 2u passes 40 uA with 0.14 V across at ss -20 C} 45 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MPSPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l57 lab=VREFP}
C {lab_pin.sym} 340 1040 0 0 {name=l58 lab=SPB}
C {lab_pin.sym} 380 1010 0 1 {name=l59 lab=BOTP}
C {lab_pin.sym} 380 1040 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MNSNP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l61 lab=BOTP}
C {lab_pin.sym} 700 1040 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 740 1070 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 740 1040 0 1 {name=l64 lab=VSSA}
T {VREFN gate, NMOS 3u passes 56 uA with 0.14 V across at ss -20 C} 765 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MPSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l65 lab=VREFN}
C {lab_pin.sym} 1060 1040 0 0 {name=l66 lab=SNB}
C {lab_pin.sym} 1100 1010 0 1 {name=l67 lab=BOTP}
C {lab_pin.sym} 1100 1040 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MNSPN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l69 lab=BOTN}
C {lab_pin.sym} 1420 1040 0 0 {name=l70 lab=SP}
C {lab_pin.sym} 1460 1070 0 1 {name=l71 lab=VREFN}
C {lab_pin.sym} 1460 1040 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MPSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l73 lab=VREFN}
C {lab_pin.sym} 1780 1040 0 0 {name=l74 lab=SPB}
C {lab_pin.sym} 1820 1010 0 1 {name=l75 lab=BOTN}
C {lab_pin.sym} 1820 1040 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l77 lab=BOTN}
C {lab_pin.sym} -20 1300 0 0 {name=l78 lab=SN}
C {lab_pin.sym} 20 1330 0 1 {name=l79 lab=VREFP}
C {lab_pin.sym} 20 1300 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MPSNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l81 lab=VREFP}
C {lab_pin.sym} 340 1300 0 0 {name=l82 lab=SNB}
C {lab_pin.sym} 380 1270 0 1 {name=l83 lab=BOTN}
C {lab_pin.sym} 380 1300 0 1 {name=l84 lab=VDDA}
T {wire loads} -40 1490 0 0 0.3 0.3 {}
C {capa.sym} 0 1560 0 0 {name=Cw1P m=1 value=2f}
C {lab_pin.sym} 0 1530 0 0 {name=l85 lab=TOPP}
C {lab_pin.sym} 0 1590 0 0 {name=l86 lab=VSSA}
C {capa.sym} 360 1560 0 0 {name=Cw2P m=1 value=2f}
C {lab_pin.sym} 360 1530 0 0 {name=l87 lab=BOTP}
C {lab_pin.sym} 360 1590 0 0 {name=l88 lab=VSSA}
C {capa.sym} 720 1560 0 0 {name=Cw3P m=1 value=3f}
C {lab_pin.sym} 720 1530 0 0 {name=l89 lab=SUMP}
C {lab_pin.sym} 720 1590 0 0 {name=l90 lab=VSSA}
C {capa.sym} 1080 1560 0 0 {name=Cw1N m=1 value=2f}
C {lab_pin.sym} 1080 1530 0 0 {name=l91 lab=TOPN}
C {lab_pin.sym} 1080 1590 0 0 {name=l92 lab=VSSA}
C {capa.sym} 1440 1560 0 0 {name=Cw2N m=1 value=2f}
C {lab_pin.sym} 1440 1530 0 0 {name=l93 lab=BOTN}
C {lab_pin.sym} 1440 1590 0 0 {name=l94 lab=VSSA}
C {capa.sym} 1800 1560 0 0 {name=Cw3N m=1 value=3f}
C {lab_pin.sym} 1800 1530 0 0 {name=l95 lab=SUMN}
C {lab_pin.sym} 1800 1590 0 0 {name=l96 lab=VSSA}
