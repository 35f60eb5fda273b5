v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} -300 -380 0 0 {name=p_VSSA lab=VSSA}
C {ipin.sym} -300 -360 0 0 {name=p_INP lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p_INN lab=INN}
C {opin.sym} -300 -320 0 0 {name=p_OUTP lab=OUTP}
C {opin.sym} -300 -300 0 0 {name=p_OUTN lab=OUTN}
C {ipin.sym} -300 -280 0 0 {name=p_VCM lab=VCM}
C {ipin.sym} -300 -260 0 0 {name=p_IBN lab=IBN}
C {iopin.sym} -300 -240 0 0 {name=p_CMS lab=CMS}
C {ipin.sym} -300 -220 0 0 {name=p_CMG lab=CMG}
C {ipin.sym} -300 -200 0 0 {name=p_P1 lab=P1}
C {ipin.sym} -300 -180 0 0 {name=p_P1B lab=P1B}
C {ipin.sym} -300 -160 0 0 {name=p_P2 lab=P2}
C {ipin.sym} -300 -140 0 0 {name=p_P2B lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {IBN diode, 5 uA, same L as every NMOS mirror} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
T {tail 5 uA} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSSA}
T {pair W/L 2 at L 4u: Vgs high enough for Vds at 0.85 V input} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=FN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=FP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=XCM}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
T {loads W/L 10 in weak inversion for headroom} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=FN}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=XCM}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MX1 l=2u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=FP}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=FN}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VDDA}
T {cross-coupled, 1.75% of the loads, for gain} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MX2 l=2u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=FN}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=FP}
C {lab_pin.sym} 420 210 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MR1 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=FP}
C {lab_pin.sym} 780 240 0 0 {name=l34 lab=VSSA}
C {lab_pin.sym} 820 210 0 1 {name=l35 lab=XCM}
C {lab_pin.sym} 820 240 0 1 {name=l36 lab=VDDA}
T {CM sense, triode, megohms} 850 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MR2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 1180 240 0 0 {name=l38 lab=VSSA}
C {lab_pin.sym} 1220 210 0 1 {name=l39 lab=XCM}
C {lab_pin.sym} 1220 240 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=CX1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l41 lab=FP}
C {lab_pin.sym} 1600 270 0 0 {name=l42 lab=XCM}
T {CM sense at high frequency} 1650 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 240 0 0 {name=CX2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 210 0 0 {name=l43 lab=FN}
C {lab_pin.sym} 2000 270 0 0 {name=l44 lab=XCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=FP}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 20 480 0 1 {name=l48 lab=VDDA}
T {output about 6 uA} 50 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=M6 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 380 480 0 0 {name=l50 lab=FN}
C {lab_pin.sym} 420 450 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 420 480 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M7 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 780 480 0 0 {name=l54 lab=CMG}
C {lab_pin.sym} 820 510 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 820 480 0 1 {name=l56 lab=VSSA}
T {sinks, gate is the CMFB node} 850 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M8 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 1180 480 0 0 {name=l58 lab=CMG}
C {lab_pin.sym} 1220 510 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1220 480 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MZ1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l61 lab=FP}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=VSSA}
C {lab_pin.sym} 1620 450 0 1 {name=l63 lab=ZP}
C {lab_pin.sym} 1620 480 0 1 {name=l64 lab=VDDA}
T {nulling resistor, triode} 1650 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MZ2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 1 {name=l65 lab=FN}
C {lab_pin.sym} 1980 480 0 0 {name=l66 lab=VSSA}
C {lab_pin.sym} 2020 450 0 1 {name=l67 lab=ZN}
C {lab_pin.sym} 2020 480 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CC1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l69 lab=ZP}
C {lab_pin.sym} 0 750 0 0 {name=l70 lab=OUTP}
T {Miller 1 pF: PM above 70 deg at every corner} 50 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 720 0 0 {name=CC2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 690 0 0 {name=l71 lab=ZN}
C {lab_pin.sym} 400 750 0 0 {name=l72 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=CS1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 800 750 0 0 {name=l74 lab=CMS}
T {CMFB sense} 850 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 720 0 0 {name=CS2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l75 lab=OUTN}
C {lab_pin.sym} 1200 750 0 0 {name=l76 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=CR1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l77 lab=RPT}
C {lab_pin.sym} 1600 750 0 0 {name=l78 lab=RPB}
T {CMFB refresh, VCM to VBN in P2} 1650 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 720 0 0 {name=CR2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l79 lab=RNT}
C {lab_pin.sym} 2000 750 0 0 {name=l80 lab=RNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l81 lab=RPT}
C {lab_pin.sym} -20 960 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 20 990 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 20 960 0 1 {name=l84 lab=VSSA}
T {minimum gates, small charge injection} 50 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l85 lab=RPT}
C {lab_pin.sym} 380 960 0 0 {name=l86 lab=P1B}
C {lab_pin.sym} 420 930 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 420 960 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l89 lab=RPB}
C {lab_pin.sym} 780 960 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 820 990 0 1 {name=l91 lab=CMS}
C {lab_pin.sym} 820 960 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l93 lab=RPB}
C {lab_pin.sym} 1180 960 0 0 {name=l94 lab=P1B}
C {lab_pin.sym} 1220 930 0 1 {name=l95 lab=CMS}
C {lab_pin.sym} 1220 960 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l97 lab=RNT}
C {lab_pin.sym} 1580 960 0 0 {name=l98 lab=P1}
C {lab_pin.sym} 1620 990 0 1 {name=l99 lab=OUTN}
C {lab_pin.sym} 1620 960 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 1 {name=l101 lab=RNT}
C {lab_pin.sym} 1980 960 0 0 {name=l102 lab=P1B}
C {lab_pin.sym} 2020 930 0 1 {name=l103 lab=OUTN}
C {lab_pin.sym} 2020 960 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l105 lab=RNB}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=P1}
C {lab_pin.sym} 20 1230 0 1 {name=l107 lab=CMS}
C {lab_pin.sym} 20 1200 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l109 lab=RNB}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 420 1170 0 1 {name=l111 lab=CMS}
C {lab_pin.sym} 420 1200 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l113 lab=RPT}
C {lab_pin.sym} 780 1200 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 820 1230 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 820 1200 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l117 lab=RPT}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 1220 1170 0 1 {name=l119 lab=VCM}
C {lab_pin.sym} 1220 1200 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l121 lab=RPB}
C {lab_pin.sym} 1580 1200 0 0 {name=l122 lab=P2}
C {lab_pin.sym} 1620 1230 0 1 {name=l123 lab=IBN}
C {lab_pin.sym} 1620 1200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l125 lab=RPB}
C {lab_pin.sym} 1980 1200 0 0 {name=l126 lab=P2B}
C {lab_pin.sym} 2020 1170 0 1 {name=l127 lab=IBN}
C {lab_pin.sym} 2020 1200 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l129 lab=RNT}
C {lab_pin.sym} -20 1440 0 0 {name=l130 lab=P2}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=VCM}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1440 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l133 lab=RNT}
C {lab_pin.sym} 380 1440 0 0 {name=l134 lab=P2B}
C {lab_pin.sym} 420 1410 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 420 1440 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l137 lab=RNB}
C {lab_pin.sym} 780 1440 0 0 {name=l138 lab=P2}
C {lab_pin.sym} 820 1470 0 1 {name=l139 lab=IBN}
C {lab_pin.sym} 820 1440 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l141 lab=RNB}
C {lab_pin.sym} 1180 1440 0 0 {name=l142 lab=P2B}
C {lab_pin.sym} 1220 1410 0 1 {name=l143 lab=IBN}
C {lab_pin.sym} 1220 1440 0 1 {name=l144 lab=VDDA}
C {capa.sym} 1600 1440 0 0 {name=CwOUTP value=2f}
C {lab_pin.sym} 1600 1410 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 1600 1470 0 0 {name=l146 lab=VSSA}
C {capa.sym} 2000 1440 0 0 {name=CwOUTN value=2f}
C {lab_pin.sym} 2000 1410 0 0 {name=l147 lab=OUTN}
C {lab_pin.sym} 2000 1470 0 0 {name=l148 lab=VSSA}
