v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -420 0 0 {name=p5 lab=P1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=P2}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=P1D}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=P2D}
C {ipin.sym} -400 -340 0 0 {name=p9 lab=HOLD}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=UNIT}
C {opin.sym} -400 -300 0 0 {name=p11 lab=BIT}
C {opin.sym} -400 -280 0 0 {name=p12 lab=DOUT}
C {opin.sym} -400 -260 0 0 {name=p13 lab=SIN}
C {opin.sym} -400 -240 0 0 {name=p14 lab=SINB}
C {opin.sym} -400 -220 0 0 {name=p15 lab=SCM}
C {opin.sym} -400 -200 0 0 {name=p16 lab=SCMB}
C {opin.sym} -400 -180 0 0 {name=p17 lab=DP}
C {opin.sym} -400 -160 0 0 {name=p18 lab=DPB}
C {opin.sym} -400 -140 0 0 {name=p19 lab=DN}
C {opin.sym} -400 -120 0 0 {name=p20 lab=DNB}
C {opin.sym} -400 -100 0 0 {name=p21 lab=SIN0}
C {opin.sym} -400 -80 0 0 {name=p22 lab=SIN0B}
C {opin.sym} -400 -60 0 0 {name=p23 lab=SCM0}
C {opin.sym} -400 -40 0 0 {name=p24 lab=SCM0B}
C {opin.sym} -400 -20 0 0 {name=p25 lab=SP0}
C {opin.sym} -400 0 0 0 {name=p26 lab=SP0B}
C {opin.sym} -400 20 0 0 {name=p27 lab=SN0}
C {opin.sym} -400 40 0 0 {name=p28 lab=SN0B}
T {threshold inverters} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPTHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=SETB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {trip point above the 0.30 to 0.39 V that both latch outputs reach before they split} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNTHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=SETB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {narrow minimum-L NMOS has the higher Vt} 405 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPTHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=RSTB}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNTHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=RSTB}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {SR latch, BIT high when OUTP wins} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNSET1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=BIT}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=BITB}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=SET_1}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MNSET2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=SET_1}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=SETB}
C {lab_pin.sym} 380 290 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPSET1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l25 lab=BIT}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=BITB}
C {lab_pin.sym} 740 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPSET2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l29 lab=BIT}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=SETB}
C {lab_pin.sym} 1100 230 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MNRST1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l33 lab=BITB}
C {lab_pin.sym} 1420 260 0 0 {name=l34 lab=BIT}
C {lab_pin.sym} 1460 290 0 1 {name=l35 lab=RST_1}
C {lab_pin.sym} 1460 260 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNRST2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=RST_1}
C {lab_pin.sym} 1780 260 0 0 {name=l38 lab=RSTB}
C {lab_pin.sym} 1820 290 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1820 260 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPRST1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l41 lab=BITB}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=BIT}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPRST2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l45 lab=BITB}
C {lab_pin.sym} 340 520 0 0 {name=l46 lab=RSTB}
C {lab_pin.sym} 380 490 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 380 520 0 1 {name=l48 lab=VDDA}
T {DOUT flip-flop, taken as P1 falls} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=P1N}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MPCK l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l53 lab=P1N}
C {lab_pin.sym} 340 780 0 0 {name=l54 lab=P1}
C {lab_pin.sym} 380 750 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 380 780 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MNMAIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l57 lab=BIT}
C {lab_pin.sym} 700 780 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 740 810 0 1 {name=l59 lab=MASTER}
C {lab_pin.sym} 740 780 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPMAIN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l61 lab=MASTER}
C {lab_pin.sym} 1060 780 0 0 {name=l62 lab=P1N}
C {lab_pin.sym} 1100 750 0 1 {name=l63 lab=BIT}
C {lab_pin.sym} 1100 780 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MNMAQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l65 lab=MASTERB}
C {lab_pin.sym} 1420 780 0 0 {name=l66 lab=MASTER}
C {lab_pin.sym} 1460 810 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1460 780 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPMAQ l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l69 lab=MASTERB}
C {lab_pin.sym} 1780 780 0 0 {name=l70 lab=MASTER}
C {lab_pin.sym} 1820 750 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1820 780 0 1 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPMAK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l73 lab=MA_P}
C {lab_pin.sym} -20 1040 0 0 {name=l74 lab=MASTERB}
C {lab_pin.sym} 20 1010 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MPMAK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l77 lab=MASTER}
C {lab_pin.sym} 340 1040 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 380 1010 0 1 {name=l79 lab=MA_P}
C {lab_pin.sym} 380 1040 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MNMAK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l81 lab=MASTER}
C {lab_pin.sym} 700 1040 0 0 {name=l82 lab=P1N}
C {lab_pin.sym} 740 1070 0 1 {name=l83 lab=MA_N}
C {lab_pin.sym} 740 1040 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MNMAK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l85 lab=MA_N}
C {lab_pin.sym} 1060 1040 0 0 {name=l86 lab=MASTERB}
C {lab_pin.sym} 1100 1070 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1100 1040 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MNSLIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 1 {name=l89 lab=MASTERB}
C {lab_pin.sym} 1420 1040 0 0 {name=l90 lab=P1N}
C {lab_pin.sym} 1460 1070 0 1 {name=l91 lab=SLAVE}
C {lab_pin.sym} 1460 1040 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MPSLIN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l93 lab=SLAVE}
C {lab_pin.sym} 1780 1040 0 0 {name=l94 lab=P1}
C {lab_pin.sym} 1820 1010 0 1 {name=l95 lab=MASTERB}
C {lab_pin.sym} 1820 1040 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNSLQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l97 lab=SLAVEB}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=SLAVE}
C {lab_pin.sym} 20 1330 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MPSLQ l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l101 lab=SLAVEB}
C {lab_pin.sym} 340 1300 0 0 {name=l102 lab=SLAVE}
C {lab_pin.sym} 380 1270 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 380 1300 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1300 0 0 {name=MPSLK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1330 0 1 {name=l105 lab=SL_P}
C {lab_pin.sym} 700 1300 0 0 {name=l106 lab=SLAVEB}
C {lab_pin.sym} 740 1270 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 740 1300 0 1 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=MPSLK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 1 {name=l109 lab=SLAVE}
C {lab_pin.sym} 1060 1300 0 0 {name=l110 lab=P1N}
C {lab_pin.sym} 1100 1270 0 1 {name=l111 lab=SL_P}
C {lab_pin.sym} 1100 1300 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MNSLK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l113 lab=SLAVE}
C {lab_pin.sym} 1420 1300 0 0 {name=l114 lab=P1}
C {lab_pin.sym} 1460 1330 0 1 {name=l115 lab=SL_N}
C {lab_pin.sym} 1460 1300 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MNSLK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l117 lab=SL_N}
C {lab_pin.sym} 1780 1300 0 0 {name=l118 lab=SLAVEB}
C {lab_pin.sym} 1820 1330 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 1820 1300 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNDOUT l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=DOUT}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=SLAVE}
C {lab_pin.sym} 20 1590 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 20 1560 0 1 {name=l124 lab=VSSA}
T {1 pF off the block} 45 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1560 0 0 {name=MPDOUT l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 1 {name=l125 lab=DOUT}
C {lab_pin.sym} 340 1560 0 0 {name=l126 lab=SLAVE}
C {lab_pin.sym} 380 1530 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 380 1560 0 1 {name=l128 lab=VDDA}
T {test selects, transparent while P2 is high} -40 1750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l129 lab=P2N}
C {lab_pin.sym} -20 1820 0 0 {name=l130 lab=P2}
C {lab_pin.sym} 20 1850 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 20 1820 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=MPP2N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 1 {name=l133 lab=P2N}
C {lab_pin.sym} 340 1820 0 0 {name=l134 lab=P2}
C {lab_pin.sym} 380 1790 0 1 {name=l135 lab=VDDA}
C {lab_pin.sym} 380 1820 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=MNHLIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l137 lab=HOLD}
C {lab_pin.sym} 700 1820 0 0 {name=l138 lab=P2}
C {lab_pin.sym} 740 1850 0 1 {name=l139 lab=HOLDL}
C {lab_pin.sym} 740 1820 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MPHLIN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1850 0 1 {name=l141 lab=HOLDL}
C {lab_pin.sym} 1060 1820 0 0 {name=l142 lab=P2N}
C {lab_pin.sym} 1100 1790 0 1 {name=l143 lab=HOLD}
C {lab_pin.sym} 1100 1820 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=MNHLQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l145 lab=HOLDLB}
C {lab_pin.sym} 1420 1820 0 0 {name=l146 lab=HOLDL}
C {lab_pin.sym} 1460 1850 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 1460 1820 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MPHLQ l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1850 0 1 {name=l149 lab=HOLDLB}
C {lab_pin.sym} 1780 1820 0 0 {name=l150 lab=HOLDL}
C {lab_pin.sym} 1820 1790 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 1820 1820 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPHLK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l153 lab=HL_P}
C {lab_pin.sym} -20 2080 0 0 {name=l154 lab=HOLDLB}
C {lab_pin.sym} 20 2050 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 20 2080 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2080 0 0 {name=MPHLK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2110 0 1 {name=l157 lab=HOLDL}
C {lab_pin.sym} 340 2080 0 0 {name=l158 lab=P2}
C {lab_pin.sym} 380 2050 0 1 {name=l159 lab=HL_P}
C {lab_pin.sym} 380 2080 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=MNHLK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l161 lab=HOLDL}
C {lab_pin.sym} 700 2080 0 0 {name=l162 lab=P2N}
C {lab_pin.sym} 740 2110 0 1 {name=l163 lab=HL_N}
C {lab_pin.sym} 740 2080 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=MNHLK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l165 lab=HL_N}
C {lab_pin.sym} 1060 2080 0 0 {name=l166 lab=HOLDLB}
C {lab_pin.sym} 1100 2110 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 1100 2080 0 1 {name=l168 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=MNULIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 1 {name=l169 lab=UNIT}
C {lab_pin.sym} 1420 2080 0 0 {name=l170 lab=P2}
C {lab_pin.sym} 1460 2110 0 1 {name=l171 lab=UNITL}
C {lab_pin.sym} 1460 2080 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2080 0 0 {name=MPULIN l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 1 {name=l173 lab=UNITL}
C {lab_pin.sym} 1780 2080 0 0 {name=l174 lab=P2N}
C {lab_pin.sym} 1820 2050 0 1 {name=l175 lab=UNIT}
C {lab_pin.sym} 1820 2080 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNULQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l177 lab=UNITLB}
C {lab_pin.sym} -20 2340 0 0 {name=l178 lab=UNITL}
C {lab_pin.sym} 20 2370 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 20 2340 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2340 0 0 {name=MPULQ l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l181 lab=UNITLB}
C {lab_pin.sym} 340 2340 0 0 {name=l182 lab=UNITL}
C {lab_pin.sym} 380 2310 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 380 2340 0 1 {name=l184 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2340 0 0 {name=MPULK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l185 lab=UL_P}
C {lab_pin.sym} 700 2340 0 0 {name=l186 lab=UNITLB}
C {lab_pin.sym} 740 2310 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 740 2340 0 1 {name=l188 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2340 0 0 {name=MPULK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 1 {name=l189 lab=UNITL}
C {lab_pin.sym} 1060 2340 0 0 {name=l190 lab=P2}
C {lab_pin.sym} 1100 2310 0 1 {name=l191 lab=UL_P}
C {lab_pin.sym} 1100 2340 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2340 0 0 {name=MNULK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 1 {name=l193 lab=UNITL}
C {lab_pin.sym} 1420 2340 0 0 {name=l194 lab=P2N}
C {lab_pin.sym} 1460 2370 0 1 {name=l195 lab=UL_N}
C {lab_pin.sym} 1460 2340 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MNULK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l197 lab=UL_N}
C {lab_pin.sym} 1780 2340 0 0 {name=l198 lab=UNITLB}
C {lab_pin.sym} 1820 2370 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 1820 2340 0 1 {name=l200 lab=VSSA}
T {sample selects} -40 2530 0 0 0.3 0.3 {}
T {Each gate drives the complement and one inverter drives the select, 30 fF a switch gate} -40 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNSIN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l201 lab=SINB}
C {lab_pin.sym} -20 2600 0 0 {name=l202 lab=P1D}
C {lab_pin.sym} 20 2630 0 1 {name=l203 lab=SIN_1}
C {lab_pin.sym} 20 2600 0 1 {name=l204 lab=VSSA}
T {180 fF of input switch gates} 45 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MNSIN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l205 lab=SIN_1}
C {lab_pin.sym} 340 2600 0 0 {name=l206 lab=HOLDLB}
C {lab_pin.sym} 380 2630 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 380 2600 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPSIN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l209 lab=SINB}
C {lab_pin.sym} 700 2600 0 0 {name=l210 lab=P1D}
C {lab_pin.sym} 740 2570 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 740 2600 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2600 0 0 {name=MPSIN2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2630 0 1 {name=l213 lab=SINB}
C {lab_pin.sym} 1060 2600 0 0 {name=l214 lab=HOLDLB}
C {lab_pin.sym} 1100 2570 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 1100 2600 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MNSIN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 1 {name=l217 lab=SIN}
C {lab_pin.sym} 1420 2600 0 0 {name=l218 lab=SINB}
C {lab_pin.sym} 1460 2630 0 1 {name=l219 lab=VSSA}
C {lab_pin.sym} 1460 2600 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MPSIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 1 {name=l221 lab=SIN}
C {lab_pin.sym} 1780 2600 0 0 {name=l222 lab=SINB}
C {lab_pin.sym} 1820 2570 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 1820 2600 0 1 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNSCM1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l225 lab=SCMB}
C {lab_pin.sym} -20 2860 0 0 {name=l226 lab=P1D}
C {lab_pin.sym} 20 2890 0 1 {name=l227 lab=SCM_1}
C {lab_pin.sym} 20 2860 0 1 {name=l228 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2860 0 0 {name=MNSCM2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l229 lab=SCM_1}
C {lab_pin.sym} 340 2860 0 0 {name=l230 lab=HOLDL}
C {lab_pin.sym} 380 2890 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 380 2860 0 1 {name=l232 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2860 0 0 {name=MPSCM1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2890 0 1 {name=l233 lab=SCMB}
C {lab_pin.sym} 700 2860 0 0 {name=l234 lab=P1D}
C {lab_pin.sym} 740 2830 0 1 {name=l235 lab=VDDA}
C {lab_pin.sym} 740 2860 0 1 {name=l236 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2860 0 0 {name=MPSCM2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2890 0 1 {name=l237 lab=SCMB}
C {lab_pin.sym} 1060 2860 0 0 {name=l238 lab=HOLDL}
C {lab_pin.sym} 1100 2830 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 1100 2860 0 1 {name=l240 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2860 0 0 {name=MNSCM l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2830 0 1 {name=l241 lab=SCM}
C {lab_pin.sym} 1420 2860 0 0 {name=l242 lab=SCMB}
C {lab_pin.sym} 1460 2890 0 1 {name=l243 lab=VSSA}
C {lab_pin.sym} 1460 2860 0 1 {name=l244 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2860 0 0 {name=MPSCM l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2890 0 1 {name=l245 lab=SCM}
C {lab_pin.sym} 1780 2860 0 0 {name=l246 lab=SCMB}
C {lab_pin.sym} 1820 2830 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 1820 2860 0 1 {name=l248 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MNSIN01 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l249 lab=SIN0B}
C {lab_pin.sym} -20 3120 0 0 {name=l250 lab=P1D}
C {lab_pin.sym} 20 3150 0 1 {name=l251 lab=SIN0_1}
C {lab_pin.sym} 20 3120 0 1 {name=l252 lab=VSSA}
T {120 fF on the unit 0 selects} 45 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3120 0 0 {name=MNSIN02 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3090 0 1 {name=l253 lab=SIN0_1}
C {lab_pin.sym} 340 3120 0 0 {name=l254 lab=HOLDLB}
C {lab_pin.sym} 380 3150 0 1 {name=l255 lab=SIN0_2}
C {lab_pin.sym} 380 3120 0 1 {name=l256 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3120 0 0 {name=MNSIN03 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=l257 lab=SIN0_2}
C {lab_pin.sym} 700 3120 0 0 {name=l258 lab=UNITLB}
C {lab_pin.sym} 740 3150 0 1 {name=l259 lab=VSSA}
C {lab_pin.sym} 740 3120 0 1 {name=l260 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3120 0 0 {name=MPSIN01 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3150 0 1 {name=l261 lab=SIN0B}
C {lab_pin.sym} 1060 3120 0 0 {name=l262 lab=P1D}
C {lab_pin.sym} 1100 3090 0 1 {name=l263 lab=VDDA}
C {lab_pin.sym} 1100 3120 0 1 {name=l264 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3120 0 0 {name=MPSIN02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3150 0 1 {name=l265 lab=SIN0B}
C {lab_pin.sym} 1420 3120 0 0 {name=l266 lab=HOLDLB}
C {lab_pin.sym} 1460 3090 0 1 {name=l267 lab=VDDA}
C {lab_pin.sym} 1460 3120 0 1 {name=l268 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3120 0 0 {name=MPSIN03 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3150 0 1 {name=l269 lab=SIN0B}
C {lab_pin.sym} 1780 3120 0 0 {name=l270 lab=UNITLB}
C {lab_pin.sym} 1820 3090 0 1 {name=l271 lab=VDDA}
C {lab_pin.sym} 1820 3120 0 1 {name=l272 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNSIN0 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l273 lab=SIN0}
C {lab_pin.sym} -20 3380 0 0 {name=l274 lab=SIN0B}
C {lab_pin.sym} 20 3410 0 1 {name=l275 lab=VSSA}
C {lab_pin.sym} 20 3380 0 1 {name=l276 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3380 0 0 {name=MPSIN0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3410 0 1 {name=l277 lab=SIN0}
C {lab_pin.sym} 340 3380 0 0 {name=l278 lab=SIN0B}
C {lab_pin.sym} 380 3350 0 1 {name=l279 lab=VDDA}
C {lab_pin.sym} 380 3380 0 1 {name=l280 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3380 0 0 {name=MNSCM01 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3350 0 1 {name=l281 lab=SCM0B}
C {lab_pin.sym} 700 3380 0 0 {name=l282 lab=P1D}
C {lab_pin.sym} 740 3410 0 1 {name=l283 lab=SCM0_1}
C {lab_pin.sym} 740 3380 0 1 {name=l284 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3380 0 0 {name=MNSCM02 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3350 0 1 {name=l285 lab=SCM0_1}
C {lab_pin.sym} 1060 3380 0 0 {name=l286 lab=HOLDL}
C {lab_pin.sym} 1100 3410 0 1 {name=l287 lab=SCM0_2}
C {lab_pin.sym} 1100 3380 0 1 {name=l288 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3380 0 0 {name=MNSCM03 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3350 0 1 {name=l289 lab=SCM0_2}
C {lab_pin.sym} 1420 3380 0 0 {name=l290 lab=UNITLB}
C {lab_pin.sym} 1460 3410 0 1 {name=l291 lab=VSSA}
C {lab_pin.sym} 1460 3380 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3380 0 0 {name=MPSCM01 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3410 0 1 {name=l293 lab=SCM0B}
C {lab_pin.sym} 1780 3380 0 0 {name=l294 lab=P1D}
C {lab_pin.sym} 1820 3350 0 1 {name=l295 lab=VDDA}
C {lab_pin.sym} 1820 3380 0 1 {name=l296 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPSCM02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l297 lab=SCM0B}
C {lab_pin.sym} -20 3640 0 0 {name=l298 lab=HOLDL}
C {lab_pin.sym} 20 3610 0 1 {name=l299 lab=VDDA}
C {lab_pin.sym} 20 3640 0 1 {name=l300 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3640 0 0 {name=MPSCM03 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3670 0 1 {name=l301 lab=SCM0B}
C {lab_pin.sym} 340 3640 0 0 {name=l302 lab=UNITLB}
C {lab_pin.sym} 380 3610 0 1 {name=l303 lab=VDDA}
C {lab_pin.sym} 380 3640 0 1 {name=l304 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3640 0 0 {name=MNSCM0 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3610 0 1 {name=l305 lab=SCM0}
C {lab_pin.sym} 700 3640 0 0 {name=l306 lab=SCM0B}
C {lab_pin.sym} 740 3670 0 1 {name=l307 lab=VSSA}
C {lab_pin.sym} 740 3640 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3640 0 0 {name=MPSCM0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3670 0 1 {name=l309 lab=SCM0}
C {lab_pin.sym} 1060 3640 0 0 {name=l310 lab=SCM0B}
C {lab_pin.sym} 1100 3610 0 1 {name=l311 lab=VDDA}
C {lab_pin.sym} 1100 3640 0 1 {name=l312 lab=VDDA}
T {DAC selects} -40 3830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNDP1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l313 lab=DPB}
C {lab_pin.sym} -20 3900 0 0 {name=l314 lab=P2D}
C {lab_pin.sym} 20 3930 0 1 {name=l315 lab=DP_1}
C {lab_pin.sym} 20 3900 0 1 {name=l316 lab=VSSA}
T {480 fF of DAC switch gates} 45 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3900 0 0 {name=MNDP2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3870 0 1 {name=l317 lab=DP_1}
C {lab_pin.sym} 340 3900 0 0 {name=l318 lab=BIT}
C {lab_pin.sym} 380 3930 0 1 {name=l319 lab=VSSA}
C {lab_pin.sym} 380 3900 0 1 {name=l320 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3900 0 0 {name=MPDP1 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3930 0 1 {name=l321 lab=DPB}
C {lab_pin.sym} 700 3900 0 0 {name=l322 lab=P2D}
C {lab_pin.sym} 740 3870 0 1 {name=l323 lab=VDDA}
C {lab_pin.sym} 740 3900 0 1 {name=l324 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3900 0 0 {name=MPDP2 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3930 0 1 {name=l325 lab=DPB}
C {lab_pin.sym} 1060 3900 0 0 {name=l326 lab=BIT}
C {lab_pin.sym} 1100 3870 0 1 {name=l327 lab=VDDA}
C {lab_pin.sym} 1100 3900 0 1 {name=l328 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3900 0 0 {name=MNDP l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3870 0 1 {name=l329 lab=DP}
C {lab_pin.sym} 1420 3900 0 0 {name=l330 lab=DPB}
C {lab_pin.sym} 1460 3930 0 1 {name=l331 lab=VSSA}
C {lab_pin.sym} 1460 3900 0 1 {name=l332 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3900 0 0 {name=MPDP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3930 0 1 {name=l333 lab=DP}
C {lab_pin.sym} 1780 3900 0 0 {name=l334 lab=DPB}
C {lab_pin.sym} 1820 3870 0 1 {name=l335 lab=VDDA}
C {lab_pin.sym} 1820 3900 0 1 {name=l336 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNDN1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l337 lab=DNB}
C {lab_pin.sym} -20 4160 0 0 {name=l338 lab=P2D}
C {lab_pin.sym} 20 4190 0 1 {name=l339 lab=DN_1}
C {lab_pin.sym} 20 4160 0 1 {name=l340 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4160 0 0 {name=MNDN2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4130 0 1 {name=l341 lab=DN_1}
C {lab_pin.sym} 340 4160 0 0 {name=l342 lab=BITB}
C {lab_pin.sym} 380 4190 0 1 {name=l343 lab=VSSA}
C {lab_pin.sym} 380 4160 0 1 {name=l344 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4160 0 0 {name=MPDN1 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4190 0 1 {name=l345 lab=DNB}
C {lab_pin.sym} 700 4160 0 0 {name=l346 lab=P2D}
C {lab_pin.sym} 740 4130 0 1 {name=l347 lab=VDDA}
C {lab_pin.sym} 740 4160 0 1 {name=l348 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 4160 0 0 {name=MPDN2 l=0.13u w=7u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 4190 0 1 {name=l349 lab=DNB}
C {lab_pin.sym} 1060 4160 0 0 {name=l350 lab=BITB}
C {lab_pin.sym} 1100 4130 0 1 {name=l351 lab=VDDA}
C {lab_pin.sym} 1100 4160 0 1 {name=l352 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4160 0 0 {name=MNDN l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 4130 0 1 {name=l353 lab=DN}
C {lab_pin.sym} 1420 4160 0 0 {name=l354 lab=DNB}
C {lab_pin.sym} 1460 4190 0 1 {name=l355 lab=VSSA}
C {lab_pin.sym} 1460 4160 0 1 {name=l356 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4160 0 0 {name=MPDN l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4190 0 1 {name=l357 lab=DN}
C {lab_pin.sym} 1780 4160 0 0 {name=l358 lab=DNB}
C {lab_pin.sym} 1820 4130 0 1 {name=l359 lab=VDDA}
C {lab_pin.sym} 1820 4160 0 1 {name=l360 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MNSN01 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l361 lab=SN0B}
C {lab_pin.sym} -20 4420 0 0 {name=l362 lab=P2D}
C {lab_pin.sym} 20 4450 0 1 {name=l363 lab=SN0_1}
C {lab_pin.sym} 20 4420 0 1 {name=l364 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4420 0 0 {name=MNSN02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4390 0 1 {name=l365 lab=SN0_1}
C {lab_pin.sym} 340 4420 0 0 {name=l366 lab=BITB}
C {lab_pin.sym} 380 4450 0 1 {name=l367 lab=VSSA}
C {lab_pin.sym} 380 4420 0 1 {name=l368 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 4420 0 0 {name=MPSN01 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4450 0 1 {name=l369 lab=SN0B}
C {lab_pin.sym} 700 4420 0 0 {name=l370 lab=P2D}
C {lab_pin.sym} 740 4390 0 1 {name=l371 lab=VDDA}
C {lab_pin.sym} 740 4420 0 1 {name=l372 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 4420 0 0 {name=MPSN02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 4450 0 1 {name=l373 lab=SN0B}
C {lab_pin.sym} 1060 4420 0 0 {name=l374 lab=BITB}
C {lab_pin.sym} 1100 4390 0 1 {name=l375 lab=VDDA}
C {lab_pin.sym} 1100 4420 0 1 {name=l376 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 4420 0 0 {name=MNSN0 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 4390 0 1 {name=l377 lab=SN0}
C {lab_pin.sym} 1420 4420 0 0 {name=l378 lab=SN0B}
C {lab_pin.sym} 1460 4450 0 1 {name=l379 lab=VSSA}
C {lab_pin.sym} 1460 4420 0 1 {name=l380 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4420 0 0 {name=MPSN0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4450 0 1 {name=l381 lab=SN0}
C {lab_pin.sym} 1780 4420 0 0 {name=l382 lab=SN0B}
C {lab_pin.sym} 1820 4390 0 1 {name=l383 lab=VDDA}
C {lab_pin.sym} 1820 4420 0 1 {name=l384 lab=VDDA}
T {unit 0 to VREFP, in P2 by BIT or in P1 while unit 0 is tested} -40 4610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=MNSP01 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l385 lab=SP0B}
C {lab_pin.sym} -20 4680 0 0 {name=l386 lab=P2D}
C {lab_pin.sym} 20 4710 0 1 {name=l387 lab=SP0_1}
C {lab_pin.sym} 20 4680 0 1 {name=l388 lab=VSSA}
T {and-or-invert, P2D BIT or P1D UNITL} 45 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4680 0 0 {name=MNSP02 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4650 0 1 {name=l389 lab=SP0_1}
C {lab_pin.sym} 340 4680 0 0 {name=l390 lab=BIT}
C {lab_pin.sym} 380 4710 0 1 {name=l391 lab=VSSA}
C {lab_pin.sym} 380 4680 0 1 {name=l392 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4680 0 0 {name=MNSP03 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4650 0 1 {name=l393 lab=SP0B}
C {lab_pin.sym} 700 4680 0 0 {name=l394 lab=P1D}
C {lab_pin.sym} 740 4710 0 1 {name=l395 lab=SP0_2}
C {lab_pin.sym} 740 4680 0 1 {name=l396 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 4680 0 0 {name=MNSP04 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 4650 0 1 {name=l397 lab=SP0_2}
C {lab_pin.sym} 1060 4680 0 0 {name=l398 lab=UNITL}
C {lab_pin.sym} 1100 4710 0 1 {name=l399 lab=VSSA}
C {lab_pin.sym} 1100 4680 0 1 {name=l400 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 4680 0 0 {name=MPSP01 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 4710 0 1 {name=l401 lab=SP0B}
C {lab_pin.sym} 1420 4680 0 0 {name=l402 lab=P2D}
C {lab_pin.sym} 1460 4650 0 1 {name=l403 lab=SP0_3}
C {lab_pin.sym} 1460 4680 0 1 {name=l404 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4680 0 0 {name=MPSP02 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4710 0 1 {name=l405 lab=SP0B}
C {lab_pin.sym} 1780 4680 0 0 {name=l406 lab=BIT}
C {lab_pin.sym} 1820 4650 0 1 {name=l407 lab=SP0_3}
C {lab_pin.sym} 1820 4680 0 1 {name=l408 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=MPSP03 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l409 lab=SP0_3}
C {lab_pin.sym} -20 4940 0 0 {name=l410 lab=P1D}
C {lab_pin.sym} 20 4910 0 1 {name=l411 lab=VDDA}
C {lab_pin.sym} 20 4940 0 1 {name=l412 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 4940 0 0 {name=MPSP04 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4970 0 1 {name=l413 lab=SP0_3}
C {lab_pin.sym} 340 4940 0 0 {name=l414 lab=UNITL}
C {lab_pin.sym} 380 4910 0 1 {name=l415 lab=VDDA}
C {lab_pin.sym} 380 4940 0 1 {name=l416 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4940 0 0 {name=MNSP0 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4910 0 1 {name=l417 lab=SP0}
C {lab_pin.sym} 700 4940 0 0 {name=l418 lab=SP0B}
C {lab_pin.sym} 740 4970 0 1 {name=l419 lab=VSSA}
C {lab_pin.sym} 740 4940 0 1 {name=l420 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 4940 0 0 {name=MPSP0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 4970 0 1 {name=l421 lab=SP0}
C {lab_pin.sym} 1060 4940 0 0 {name=l422 lab=SP0B}
C {lab_pin.sym} 1100 4910 0 1 {name=l423 lab=VDDA}
C {lab_pin.sym} 1100 4940 0 1 {name=l424 lab=VDDA}
T {estimated wire loads} -40 5130 0 0 0.3 0.3 {}
C {capa.sym} 0 5200 0 0 {name=CwSIN m=1 value=5f}
C {lab_pin.sym} 0 5170 0 0 {name=l425 lab=SIN}
C {lab_pin.sym} 0 5230 0 0 {name=l426 lab=VSSA}
C {capa.sym} 360 5200 0 0 {name=CwSINB m=1 value=5f}
C {lab_pin.sym} 360 5170 0 0 {name=l427 lab=SINB}
C {lab_pin.sym} 360 5230 0 0 {name=l428 lab=VSSA}
C {capa.sym} 720 5200 0 0 {name=CwSCM m=1 value=5f}
C {lab_pin.sym} 720 5170 0 0 {name=l429 lab=SCM}
C {lab_pin.sym} 720 5230 0 0 {name=l430 lab=VSSA}
C {capa.sym} 1080 5200 0 0 {name=CwSCMB m=1 value=5f}
C {lab_pin.sym} 1080 5170 0 0 {name=l431 lab=SCMB}
C {lab_pin.sym} 1080 5230 0 0 {name=l432 lab=VSSA}
C {capa.sym} 1440 5200 0 0 {name=CwDP m=1 value=5f}
C {lab_pin.sym} 1440 5170 0 0 {name=l433 lab=DP}
C {lab_pin.sym} 1440 5230 0 0 {name=l434 lab=VSSA}
C {capa.sym} 1800 5200 0 0 {name=CwDPB m=1 value=5f}
C {lab_pin.sym} 1800 5170 0 0 {name=l435 lab=DPB}
C {lab_pin.sym} 1800 5230 0 0 {name=l436 lab=VSSA}
C {capa.sym} 0 5460 0 0 {name=CwDN m=1 value=5f}
C {lab_pin.sym} 0 5430 0 0 {name=l437 lab=DN}
C {lab_pin.sym} 0 5490 0 0 {name=l438 lab=VSSA}
C {capa.sym} 360 5460 0 0 {name=CwDNB m=1 value=5f}
C {lab_pin.sym} 360 5430 0 0 {name=l439 lab=DNB}
C {lab_pin.sym} 360 5490 0 0 {name=l440 lab=VSSA}
C {capa.sym} 720 5460 0 0 {name=CwSIN0 m=1 value=5f}
C {lab_pin.sym} 720 5430 0 0 {name=l441 lab=SIN0}
C {lab_pin.sym} 720 5490 0 0 {name=l442 lab=VSSA}
C {capa.sym} 1080 5460 0 0 {name=CwSIN0B m=1 value=5f}
C {lab_pin.sym} 1080 5430 0 0 {name=l443 lab=SIN0B}
C {lab_pin.sym} 1080 5490 0 0 {name=l444 lab=VSSA}
C {capa.sym} 1440 5460 0 0 {name=CwSCM0 m=1 value=5f}
C {lab_pin.sym} 1440 5430 0 0 {name=l445 lab=SCM0}
C {lab_pin.sym} 1440 5490 0 0 {name=l446 lab=VSSA}
C {capa.sym} 1800 5460 0 0 {name=CwSCM0B m=1 value=5f}
C {lab_pin.sym} 1800 5430 0 0 {name=l447 lab=SCM0B}
C {lab_pin.sym} 1800 5490 0 0 {name=l448 lab=VSSA}
C {capa.sym} 0 5720 0 0 {name=CwSP0 m=1 value=5f}
C {lab_pin.sym} 0 5690 0 0 {name=l449 lab=SP0}
C {lab_pin.sym} 0 5750 0 0 {name=l450 lab=VSSA}
C {capa.sym} 360 5720 0 0 {name=CwSP0B m=1 value=5f}
C {lab_pin.sym} 360 5690 0 0 {name=l451 lab=SP0B}
C {lab_pin.sym} 360 5750 0 0 {name=l452 lab=VSSA}
C {capa.sym} 720 5720 0 0 {name=CwSN0 m=1 value=5f}
C {lab_pin.sym} 720 5690 0 0 {name=l453 lab=SN0}
C {lab_pin.sym} 720 5750 0 0 {name=l454 lab=VSSA}
C {capa.sym} 1080 5720 0 0 {name=CwSN0B m=1 value=5f}
C {lab_pin.sym} 1080 5690 0 0 {name=l455 lab=SN0B}
C {lab_pin.sym} 1080 5750 0 0 {name=l456 lab=VSSA}
C {capa.sym} 1440 5720 0 0 {name=CwBIT m=1 value=3f}
C {lab_pin.sym} 1440 5690 0 0 {name=l457 lab=BIT}
C {lab_pin.sym} 1440 5750 0 0 {name=l458 lab=VSSA}
T {to the four DAC select gates} 1485 5760 0 0 0.15 0.15 {}
C {capa.sym} 1800 5720 0 0 {name=CwSETB m=1 value=2f}
C {lab_pin.sym} 1800 5690 0 0 {name=l459 lab=SETB}
C {lab_pin.sym} 1800 5750 0 0 {name=l460 lab=VSSA}
C {capa.sym} 0 5980 0 0 {name=CwRSTB m=1 value=2f}
C {lab_pin.sym} 0 5950 0 0 {name=l461 lab=RSTB}
C {lab_pin.sym} 0 6010 0 0 {name=l462 lab=VSSA}
C {capa.sym} 360 5980 0 0 {name=CwBITB m=1 value=2f}
C {lab_pin.sym} 360 5950 0 0 {name=l463 lab=BITB}
C {lab_pin.sym} 360 6010 0 0 {name=l464 lab=VSSA}
C {capa.sym} 720 5980 0 0 {name=CwSET_1 m=1 value=2f}
C {lab_pin.sym} 720 5950 0 0 {name=l465 lab=SET_1}
C {lab_pin.sym} 720 6010 0 0 {name=l466 lab=VSSA}
C {capa.sym} 1080 5980 0 0 {name=CwRST_1 m=1 value=2f}
C {lab_pin.sym} 1080 5950 0 0 {name=l467 lab=RST_1}
C {lab_pin.sym} 1080 6010 0 0 {name=l468 lab=VSSA}
C {capa.sym} 1440 5980 0 0 {name=CwP1N m=1 value=2f}
C {lab_pin.sym} 1440 5950 0 0 {name=l469 lab=P1N}
C {lab_pin.sym} 1440 6010 0 0 {name=l470 lab=VSSA}
C {capa.sym} 1800 5980 0 0 {name=CwMASTER m=1 value=2f}
C {lab_pin.sym} 1800 5950 0 0 {name=l471 lab=MASTER}
C {lab_pin.sym} 1800 6010 0 0 {name=l472 lab=VSSA}
C {capa.sym} 0 6240 0 0 {name=CwMASTERB m=1 value=2f}
C {lab_pin.sym} 0 6210 0 0 {name=l473 lab=MASTERB}
C {lab_pin.sym} 0 6270 0 0 {name=l474 lab=VSSA}
C {capa.sym} 360 6240 0 0 {name=CwMA_P m=1 value=2f}
C {lab_pin.sym} 360 6210 0 0 {name=l475 lab=MA_P}
C {lab_pin.sym} 360 6270 0 0 {name=l476 lab=VSSA}
C {capa.sym} 720 6240 0 0 {name=CwMA_N m=1 value=2f}
C {lab_pin.sym} 720 6210 0 0 {name=l477 lab=MA_N}
C {lab_pin.sym} 720 6270 0 0 {name=l478 lab=VSSA}
C {capa.sym} 1080 6240 0 0 {name=CwSLAVE m=1 value=2f}
C {lab_pin.sym} 1080 6210 0 0 {name=l479 lab=SLAVE}
C {lab_pin.sym} 1080 6270 0 0 {name=l480 lab=VSSA}
C {capa.sym} 1440 6240 0 0 {name=CwSLAVEB m=1 value=2f}
C {lab_pin.sym} 1440 6210 0 0 {name=l481 lab=SLAVEB}
C {lab_pin.sym} 1440 6270 0 0 {name=l482 lab=VSSA}
C {capa.sym} 1800 6240 0 0 {name=CwSL_P m=1 value=2f}
C {lab_pin.sym} 1800 6210 0 0 {name=l483 lab=SL_P}
C {lab_pin.sym} 1800 6270 0 0 {name=l484 lab=VSSA}
C {capa.sym} 0 6500 0 0 {name=CwSL_N m=1 value=2f}
C {lab_pin.sym} 0 6470 0 0 {name=l485 lab=SL_N}
C {lab_pin.sym} 0 6530 0 0 {name=l486 lab=VSSA}
C {capa.sym} 360 6500 0 0 {name=CwP2N m=1 value=2f}
C {lab_pin.sym} 360 6470 0 0 {name=l487 lab=P2N}
C {lab_pin.sym} 360 6530 0 0 {name=l488 lab=VSSA}
C {capa.sym} 720 6500 0 0 {name=CwHOLDL m=1 value=2f}
C {lab_pin.sym} 720 6470 0 0 {name=l489 lab=HOLDL}
C {lab_pin.sym} 720 6530 0 0 {name=l490 lab=VSSA}
C {capa.sym} 1080 6500 0 0 {name=CwHOLDLB m=1 value=2f}
C {lab_pin.sym} 1080 6470 0 0 {name=l491 lab=HOLDLB}
C {lab_pin.sym} 1080 6530 0 0 {name=l492 lab=VSSA}
C {capa.sym} 1440 6500 0 0 {name=CwHL_P m=1 value=2f}
C {lab_pin.sym} 1440 6470 0 0 {name=l493 lab=HL_P}
C {lab_pin.sym} 1440 6530 0 0 {name=l494 lab=VSSA}
C {capa.sym} 1800 6500 0 0 {name=CwHL_N m=1 value=2f}
C {lab_pin.sym} 1800 6470 0 0 {name=l495 lab=HL_N}
C {lab_pin.sym} 1800 6530 0 0 {name=l496 lab=VSSA}
C {capa.sym} 0 6760 0 0 {name=CwUNITL m=1 value=2f}
C {lab_pin.sym} 0 6730 0 0 {name=l497 lab=UNITL}
C {lab_pin.sym} 0 6790 0 0 {name=l498 lab=VSSA}
C {capa.sym} 360 6760 0 0 {name=CwUNITLB m=1 value=2f}
C {lab_pin.sym} 360 6730 0 0 {name=l499 lab=UNITLB}
C {lab_pin.sym} 360 6790 0 0 {name=l500 lab=VSSA}
C {capa.sym} 720 6760 0 0 {name=CwUL_P m=1 value=2f}
C {lab_pin.sym} 720 6730 0 0 {name=l501 lab=UL_P}
C {lab_pin.sym} 720 6790 0 0 {name=l502 lab=VSSA}
C {capa.sym} 1080 6760 0 0 {name=CwUL_N m=1 value=2f}
C {lab_pin.sym} 1080 6730 0 0 {name=l503 lab=UL_N}
C {lab_pin.sym} 1080 6790 0 0 {name=l504 lab=VSSA}
C {capa.sym} 1440 6760 0 0 {name=CwSIN_1 m=1 value=2f}
C {lab_pin.sym} 1440 6730 0 0 {name=l505 lab=SIN_1}
C {lab_pin.sym} 1440 6790 0 0 {name=l506 lab=VSSA}
C {capa.sym} 1800 6760 0 0 {name=CwSCM_1 m=1 value=2f}
C {lab_pin.sym} 1800 6730 0 0 {name=l507 lab=SCM_1}
C {lab_pin.sym} 1800 6790 0 0 {name=l508 lab=VSSA}
C {capa.sym} 0 7020 0 0 {name=CwSIN0_1 m=1 value=2f}
C {lab_pin.sym} 0 6990 0 0 {name=l509 lab=SIN0_1}
C {lab_pin.sym} 0 7050 0 0 {name=l510 lab=VSSA}
C {capa.sym} 360 7020 0 0 {name=CwSIN0_2 m=1 value=2f}
C {lab_pin.sym} 360 6990 0 0 {name=l511 lab=SIN0_2}
C {lab_pin.sym} 360 7050 0 0 {name=l512 lab=VSSA}
C {capa.sym} 720 7020 0 0 {name=CwSCM0_1 m=1 value=2f}
C {lab_pin.sym} 720 6990 0 0 {name=l513 lab=SCM0_1}
C {lab_pin.sym} 720 7050 0 0 {name=l514 lab=VSSA}
C {capa.sym} 1080 7020 0 0 {name=CwSCM0_2 m=1 value=2f}
C {lab_pin.sym} 1080 6990 0 0 {name=l515 lab=SCM0_2}
C {lab_pin.sym} 1080 7050 0 0 {name=l516 lab=VSSA}
C {capa.sym} 1440 7020 0 0 {name=CwDP_1 m=1 value=2f}
C {lab_pin.sym} 1440 6990 0 0 {name=l517 lab=DP_1}
C {lab_pin.sym} 1440 7050 0 0 {name=l518 lab=VSSA}
C {capa.sym} 1800 7020 0 0 {name=CwDN_1 m=1 value=2f}
C {lab_pin.sym} 1800 6990 0 0 {name=l519 lab=DN_1}
C {lab_pin.sym} 1800 7050 0 0 {name=l520 lab=VSSA}
C {capa.sym} 0 7280 0 0 {name=CwSN0_1 m=1 value=2f}
C {lab_pin.sym} 0 7250 0 0 {name=l521 lab=SN0_1}
C {lab_pin.sym} 0 7310 0 0 {name=l522 lab=VSSA}
C {capa.sym} 360 7280 0 0 {name=CwSP0_1 m=1 value=2f}
C {lab_pin.sym} 360 7250 0 0 {name=l523 lab=SP0_1}
C {lab_pin.sym} 360 7310 0 0 {name=l524 lab=VSSA}
C {capa.sym} 720 7280 0 0 {name=CwSP0_2 m=1 value=2f}
C {lab_pin.sym} 720 7250 0 0 {name=l525 lab=SP0_2}
C {lab_pin.sym} 720 7310 0 0 {name=l526 lab=VSSA}
C {capa.sym} 1080 7280 0 0 {name=CwSP0_3 m=1 value=2f}
C {lab_pin.sym} 1080 7250 0 0 {name=l527 lab=SP0_3}
C {lab_pin.sym} 1080 7310 0 0 {name=l528 lab=VSSA}
