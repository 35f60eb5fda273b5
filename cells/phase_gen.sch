v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -440 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -420 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -400 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -380 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 -360 0 0 {name=p8 lab=P1D}
C {opin.sym} -400 -340 0 0 {name=p9 lab=P1DB}
C {opin.sym} -400 -320 0 0 {name=p10 lab=P2D}
C {opin.sym} -400 -300 0 0 {name=p11 lab=P2DB}
T {clock input} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCLK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MPCLK l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {P1 enable, rises only after P2D has fallen} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=UP1}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPGAP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l13 lab=READY1}
C {lab_pin.sym} 340 260 0 0 {name=l14 lab=P2D}
C {lab_pin.sym} 380 230 0 1 {name=l15 lab=UP1}
C {lab_pin.sym} 380 260 0 1 {name=l16 lab=VDDA}
T {starved pull-up sets the non-overlap, 2 ns or more at ff, -20 C, 1.32 V} 405 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l17 lab=READY1}
C {lab_pin.sym} 700 260 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 740 290 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 740 260 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MNGAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l21 lab=READY1}
C {lab_pin.sym} 1060 260 0 0 {name=l22 lab=P2D}
C {lab_pin.sym} 1100 290 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 1100 260 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MCGAP1 l=2.7u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1420 260 0 0 {name=l26 lab=READY1}
C {lab_pin.sym} 1460 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1460 260 0 1 {name=l28 lab=VDDA}
T {MOS load tracks the starved device over the corners better than cap_cmim} 1485 300 0 0 0.15 0.15 {}
T {P1 and P1B drivers} -40 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNSH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=OFF1}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=READY1}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPSH1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l33 lab=OFF1}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=READY1}
C {lab_pin.sym} 380 490 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=ON1}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=OFF1}
C {lab_pin.sym} 740 550 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MPON1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 1 {name=l41 lab=ON1}
C {lab_pin.sym} 1060 520 0 0 {name=l42 lab=OFF1}
C {lab_pin.sym} 1100 490 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1100 520 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MNDRV1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 1 {name=l45 lab=P1}
C {lab_pin.sym} 1420 520 0 0 {name=l46 lab=OFF1}
C {lab_pin.sym} 1460 550 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1460 520 0 1 {name=l48 lab=VSSA}
T {about 0.45 pF of top-plate and CMFB gates in under 1 ns} 1485 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MPDRV1 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l49 lab=P1}
C {lab_pin.sym} 1780 520 0 0 {name=l50 lab=OFF1}
C {lab_pin.sym} 1820 490 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1820 520 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNDRVB1 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=P1B}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=ON1}
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPDRVB1 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l57 lab=P1B}
C {lab_pin.sym} 340 780 0 0 {name=l58 lab=ON1}
C {lab_pin.sym} 380 750 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 380 780 0 1 {name=l60 lab=VDDA}
T {P1D lag, falls 2 to 5 ns after P1} -40 970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNLAG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l61 lab=LATE1}
C {lab_pin.sym} -20 1040 0 0 {name=l62 lab=ON1}
C {lab_pin.sym} 20 1070 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 20 1040 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MPLAG1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l65 lab=LATE1}
C {lab_pin.sym} 340 1040 0 0 {name=l66 lab=ON1}
C {lab_pin.sym} 380 1010 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 380 1040 0 1 {name=l68 lab=VDDA}
T {starved pull-up, so only the falling edge of the delayed phase lags} 405 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1040 0 0 {name=MCLAG1 l=2.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 700 1040 0 0 {name=l70 lab=LATE1}
C {lab_pin.sym} 740 1010 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 740 1040 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MNSHD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l73 lab=LATEB1}
C {lab_pin.sym} 1060 1040 0 0 {name=l74 lab=LATE1}
C {lab_pin.sym} 1100 1070 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1100 1040 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1040 0 0 {name=MPSHD1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l77 lab=LATEB1}
C {lab_pin.sym} 1420 1040 0 0 {name=l78 lab=LATE1}
C {lab_pin.sym} 1460 1010 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1460 1040 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MNOND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l81 lab=LATEC1}
C {lab_pin.sym} 1780 1040 0 0 {name=l82 lab=LATEB1}
C {lab_pin.sym} 1820 1070 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1820 1040 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPOND1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l85 lab=LATEC1}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=LATEB1}
C {lab_pin.sym} 20 1270 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 20 1300 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MNDRVD1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l89 lab=P1D}
C {lab_pin.sym} 340 1300 0 0 {name=l90 lab=LATEC1}
C {lab_pin.sym} 380 1330 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 380 1300 0 1 {name=l92 lab=VSSA}
T {P1D is driven one stage after P1DB, so the other side waits for the later edge} 405 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MPDRVD1 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l93 lab=P1D}
C {lab_pin.sym} 700 1300 0 0 {name=l94 lab=LATEC1}
C {lab_pin.sym} 740 1270 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 740 1300 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MNDRVDB1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l97 lab=P1DB}
C {lab_pin.sym} 1060 1300 0 0 {name=l98 lab=LATEB1}
C {lab_pin.sym} 1100 1330 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 1100 1300 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=MPDRVDB1 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 1 {name=l101 lab=P1DB}
C {lab_pin.sym} 1420 1300 0 0 {name=l102 lab=LATEB1}
C {lab_pin.sym} 1460 1270 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1460 1300 0 1 {name=l104 lab=VDDA}
T {P2 enable, rises only after P1D has fallen} -40 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l105 lab=UP2}
C {lab_pin.sym} -20 1560 0 0 {name=l106 lab=CLK}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 20 1560 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1560 0 0 {name=MPGAP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 1 {name=l109 lab=READY2}
C {lab_pin.sym} 340 1560 0 0 {name=l110 lab=P1D}
C {lab_pin.sym} 380 1530 0 1 {name=l111 lab=UP2}
C {lab_pin.sym} 380 1560 0 1 {name=l112 lab=VDDA}
T {starved pull-up sets the non-overlap, 2 ns or more at ff, -20 C, 1.32 V} 405 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MNEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l113 lab=READY2}
C {lab_pin.sym} 700 1560 0 0 {name=l114 lab=CLK}
C {lab_pin.sym} 740 1590 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 740 1560 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MNGAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l117 lab=READY2}
C {lab_pin.sym} 1060 1560 0 0 {name=l118 lab=P1D}
C {lab_pin.sym} 1100 1590 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 1100 1560 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=MCGAP2 l=2.7u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1420 1560 0 0 {name=l122 lab=READY2}
C {lab_pin.sym} 1460 1530 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 1460 1560 0 1 {name=l124 lab=VDDA}
T {MOS load tracks the starved device over the corners better than cap_cmim} 1485 1600 0 0 0.15 0.15 {}
T {P2 and P2B drivers} -40 1750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNSH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l125 lab=OFF2}
C {lab_pin.sym} -20 1820 0 0 {name=l126 lab=READY2}
C {lab_pin.sym} 20 1850 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 20 1820 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=MPSH2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 1 {name=l129 lab=OFF2}
C {lab_pin.sym} 340 1820 0 0 {name=l130 lab=READY2}
C {lab_pin.sym} 380 1790 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 380 1820 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=MNON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l133 lab=ON2}
C {lab_pin.sym} 700 1820 0 0 {name=l134 lab=OFF2}
C {lab_pin.sym} 740 1850 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 740 1820 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MPON2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1850 0 1 {name=l137 lab=ON2}
C {lab_pin.sym} 1060 1820 0 0 {name=l138 lab=OFF2}
C {lab_pin.sym} 1100 1790 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 1100 1820 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=MNDRV2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l141 lab=P2}
C {lab_pin.sym} 1420 1820 0 0 {name=l142 lab=OFF2}
C {lab_pin.sym} 1460 1850 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 1460 1820 0 1 {name=l144 lab=VSSA}
T {about 0.45 pF of top-plate and CMFB gates in under 1 ns} 1485 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MPDRV2 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 1 {name=l145 lab=P2}
C {lab_pin.sym} 1780 1820 0 0 {name=l146 lab=OFF2}
C {lab_pin.sym} 1820 1790 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1820 1820 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNDRVB2 l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l149 lab=P2B}
C {lab_pin.sym} -20 2080 0 0 {name=l150 lab=ON2}
C {lab_pin.sym} 20 2110 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 20 2080 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2080 0 0 {name=MPDRVB2 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2110 0 1 {name=l153 lab=P2B}
C {lab_pin.sym} 340 2080 0 0 {name=l154 lab=ON2}
C {lab_pin.sym} 380 2050 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 380 2080 0 1 {name=l156 lab=VDDA}
T {P2D lag, falls 2 to 5 ns after P2} -40 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNLAG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l157 lab=LATE2}
C {lab_pin.sym} -20 2340 0 0 {name=l158 lab=ON2}
C {lab_pin.sym} 20 2370 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 20 2340 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2340 0 0 {name=MPLAG2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l161 lab=LATE2}
C {lab_pin.sym} 340 2340 0 0 {name=l162 lab=ON2}
C {lab_pin.sym} 380 2310 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 380 2340 0 1 {name=l164 lab=VDDA}
T {starved pull-up, so only the falling edge of the delayed phase lags} 405 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2340 0 0 {name=MCLAG2 l=2.6u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 700 2340 0 0 {name=l166 lab=LATE2}
C {lab_pin.sym} 740 2310 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 740 2340 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2340 0 0 {name=MNSHD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2310 0 1 {name=l169 lab=LATEB2}
C {lab_pin.sym} 1060 2340 0 0 {name=l170 lab=LATE2}
C {lab_pin.sym} 1100 2370 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 1100 2340 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2340 0 0 {name=MPSHD2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l173 lab=LATEB2}
C {lab_pin.sym} 1420 2340 0 0 {name=l174 lab=LATE2}
C {lab_pin.sym} 1460 2310 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 1460 2340 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MNOND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l177 lab=LATEC2}
C {lab_pin.sym} 1780 2340 0 0 {name=l178 lab=LATEB2}
C {lab_pin.sym} 1820 2370 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 1820 2340 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPOND2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l181 lab=LATEC2}
C {lab_pin.sym} -20 2600 0 0 {name=l182 lab=LATEB2}
C {lab_pin.sym} 20 2570 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 20 2600 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MNDRVD2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l185 lab=P2D}
C {lab_pin.sym} 340 2600 0 0 {name=l186 lab=LATEC2}
C {lab_pin.sym} 380 2630 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 380 2600 0 1 {name=l188 lab=VSSA}
T {P1D is driven one stage after P1DB, so the other side waits for the later edge} 405 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPDRVD2 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l189 lab=P2D}
C {lab_pin.sym} 700 2600 0 0 {name=l190 lab=LATEC2}
C {lab_pin.sym} 740 2570 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 740 2600 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=MNDRVDB2 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l193 lab=P2DB}
C {lab_pin.sym} 1060 2600 0 0 {name=l194 lab=LATEB2}
C {lab_pin.sym} 1100 2630 0 1 {name=l195 lab=VSSA}
C {lab_pin.sym} 1100 2600 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2600 0 0 {name=MPDRVDB2 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2630 0 1 {name=l197 lab=P2DB}
C {lab_pin.sym} 1420 2600 0 0 {name=l198 lab=LATEB2}
C {lab_pin.sym} 1460 2570 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 1460 2600 0 1 {name=l200 lab=VDDA}
T {estimated wire loads} -40 2790 0 0 0.3 0.3 {}
C {capa.sym} 0 2860 0 0 {name=CwCLKB m=1 value=2f}
C {lab_pin.sym} 0 2830 0 0 {name=l201 lab=CLKB}
C {lab_pin.sym} 0 2890 0 0 {name=l202 lab=VSSA}
C {capa.sym} 360 2860 0 0 {name=CwUP1 m=1 value=2f}
C {lab_pin.sym} 360 2830 0 0 {name=l203 lab=UP1}
C {lab_pin.sym} 360 2890 0 0 {name=l204 lab=VSSA}
C {capa.sym} 720 2860 0 0 {name=CwREADY1 m=1 value=2f}
C {lab_pin.sym} 720 2830 0 0 {name=l205 lab=READY1}
C {lab_pin.sym} 720 2890 0 0 {name=l206 lab=VSSA}
C {capa.sym} 1080 2860 0 0 {name=CwOFF1 m=1 value=2f}
C {lab_pin.sym} 1080 2830 0 0 {name=l207 lab=OFF1}
C {lab_pin.sym} 1080 2890 0 0 {name=l208 lab=VSSA}
C {capa.sym} 1440 2860 0 0 {name=CwON1 m=1 value=2f}
C {lab_pin.sym} 1440 2830 0 0 {name=l209 lab=ON1}
C {lab_pin.sym} 1440 2890 0 0 {name=l210 lab=VSSA}
C {capa.sym} 1800 2860 0 0 {name=CwLATE1 m=1 value=2f}
C {lab_pin.sym} 1800 2830 0 0 {name=l211 lab=LATE1}
C {lab_pin.sym} 1800 2890 0 0 {name=l212 lab=VSSA}
C {capa.sym} 0 3120 0 0 {name=CwLATEB1 m=1 value=2f}
C {lab_pin.sym} 0 3090 0 0 {name=l213 lab=LATEB1}
C {lab_pin.sym} 0 3150 0 0 {name=l214 lab=VSSA}
C {capa.sym} 360 3120 0 0 {name=CwLATEC1 m=1 value=2f}
C {lab_pin.sym} 360 3090 0 0 {name=l215 lab=LATEC1}
C {lab_pin.sym} 360 3150 0 0 {name=l216 lab=VSSA}
C {capa.sym} 720 3120 0 0 {name=CwUP2 m=1 value=2f}
C {lab_pin.sym} 720 3090 0 0 {name=l217 lab=UP2}
C {lab_pin.sym} 720 3150 0 0 {name=l218 lab=VSSA}
C {capa.sym} 1080 3120 0 0 {name=CwREADY2 m=1 value=2f}
C {lab_pin.sym} 1080 3090 0 0 {name=l219 lab=READY2}
C {lab_pin.sym} 1080 3150 0 0 {name=l220 lab=VSSA}
C {capa.sym} 1440 3120 0 0 {name=CwOFF2 m=1 value=2f}
C {lab_pin.sym} 1440 3090 0 0 {name=l221 lab=OFF2}
C {lab_pin.sym} 1440 3150 0 0 {name=l222 lab=VSSA}
C {capa.sym} 1800 3120 0 0 {name=CwON2 m=1 value=2f}
C {lab_pin.sym} 1800 3090 0 0 {name=l223 lab=ON2}
C {lab_pin.sym} 1800 3150 0 0 {name=l224 lab=VSSA}
C {capa.sym} 0 3380 0 0 {name=CwLATE2 m=1 value=2f}
C {lab_pin.sym} 0 3350 0 0 {name=l225 lab=LATE2}
C {lab_pin.sym} 0 3410 0 0 {name=l226 lab=VSSA}
C {capa.sym} 360 3380 0 0 {name=CwLATEB2 m=1 value=2f}
C {lab_pin.sym} 360 3350 0 0 {name=l227 lab=LATEB2}
C {lab_pin.sym} 360 3410 0 0 {name=l228 lab=VSSA}
C {capa.sym} 720 3380 0 0 {name=CwLATEC2 m=1 value=2f}
C {lab_pin.sym} 720 3350 0 0 {name=l229 lab=LATEC2}
C {lab_pin.sym} 720 3410 0 0 {name=l230 lab=VSSA}
