v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota2: two-stage Miller OTA, NMOS input at VCMI = 0.85 V, switched-capacitor CMFB} -700 -600 0 0 0.4 0.4 {}
C {iopin.sym} -640 -520 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -640 -490 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -640 -460 0 0 {name=p3 lab=INP}
C {ipin.sym} -640 -430 0 0 {name=p4 lab=INN}
C {opin.sym} -640 -400 0 0 {name=p5 lab=OUTP}
C {opin.sym} -640 -370 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -640 -340 0 0 {name=p7 lab=VCM}
C {ipin.sym} -640 -310 0 0 {name=p8 lab=IBN}
C {iopin.sym} -640 -280 0 0 {name=p9 lab=CMS}
C {ipin.sym} -640 -250 0 0 {name=p10 lab=CMG}
C {ipin.sym} -640 -220 0 0 {name=p11 lab=P1}
C {ipin.sym} -640 -190 0 0 {name=p12 lab=P1B}
C {ipin.sym} -640 -160 0 0 {name=p13 lab=P2}
C {ipin.sym} -640 -130 0 0 {name=p14 lab=P2B}
T {bias} -460 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 100 0 0 {name=MB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 100 -380 40 {lab=IBN}
N -380 40 -340 40 {lab=IBN}
N -340 40 -340 70 {lab=IBN}
N -340 -20 -340 40 {lab=IBN}
C {lab_pin.sym} -340 -20 0 0 {name=l1 lab=IBN}
N -340 100 -340 130 {lab=VSSA}
N -340 130 -340 200 {lab=VSSA}
C {lab_pin.sym} -340 200 0 0 {name=l2 lab=VSSA}
T {IBN diode, 5 uA,
same L as every
NMOS mirror} -640 120 0 0 0.2 0.2 {}
T {gain boost} -460 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -200 0 0 {name=MX1 l=2u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -200 0 0 {name=MX2 l=2u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -420 -200 -420 -230 {lab=VDDA}
N -420 -230 -420 -290 {lab=VDDA}
N -200 -200 -200 -230 {lab=VDDA}
N -200 -230 -200 -290 {lab=VDDA}
C {lab_pin.sym} -420 -290 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -200 -290 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} -460 -200 0 0 {name=l5 lab=FN}
C {lab_pin.sym} -240 -200 0 0 {name=l6 lab=FP}
N -420 -170 -420 -130 {lab=FP}
N -200 -170 -200 -130 {lab=FN}
C {lab_pin.sym} -420 -130 0 1 {name=l7 lab=FP}
C {lab_pin.sym} -200 -130 0 1 {name=l8 lab=FN}
T {cross-coupled at 1.75 % of the
load width, cancels part of the
load and pair gds for gain} -470 -90 0 0 0.2 0.2 {}
T {first stage} -20 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 1 {name=M4 l=2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -200 20 -230 {lab=VDDA}
N 20 -230 20 -290 {lab=VDDA}
N 380 -200 380 -230 {lab=VDDA}
N 380 -230 380 -290 {lab=VDDA}
C {lab_pin.sym} 20 -290 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 -290 0 1 {name=l10 lab=VDDA}
N -20 -200 -20 -260 {lab=XCM}
N -20 -260 420 -260 {lab=XCM}
N 420 -260 420 -200 {lab=XCM}
C {lab_pin.sym} 200 -260 3 1 {name=l11 lab=XCM}
T {loads 20/2, W/L 10 in weak
inversion for headroom} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 1 {name=M2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -170 20 -90 {lab=FP}
N 380 -170 380 -90 {lab=FN}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=FP}
C {lab_pin.sym} 380 -130 0 0 {name=l13 lab=FN}
C {lab_pin.sym} -20 -60 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 420 -60 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 20 -60 0 1 {name=l16 lab=VSSA}
C {lab_pin.sym} 380 -60 0 0 {name=l17 lab=VSSA}
T {pair 8/4, W/L 2
keeps Vgs high for
Vds at 0.85 V input} 130 -100 0 0 0.2 0.2 {}
N 20 -30 20 20 {lab=TAIL}
N 20 20 220 20 {lab=TAIL}
N 220 20 380 20 {lab=TAIL}
N 380 20 380 -30 {lab=TAIL}
C {lab_pin.sym} 120 20 3 1 {name=l18 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 70 220 20 {lab=TAIL}
C {lab_pin.sym} 180 100 0 0 {name=l19 lab=IBN}
N 220 100 220 130 {lab=VSSA}
N 220 130 220 200 {lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSSA}
T {tail 5 uA, mirrors MB} 250 150 0 0 0.2 0.2 {}
T {first-stage common mode} -20 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR1 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MR2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=VSSA}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 220 400 0 1 {name=l24 lab=VDDA}
N 20 370 20 330 {lab=XCM}
N 220 370 220 330 {lab=XCM}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=XCM}
C {lab_pin.sym} 220 330 0 1 {name=l26 lab=XCM}
N 20 430 20 470 {lab=FP}
N 220 430 220 470 {lab=FN}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=FP}
C {lab_pin.sym} 220 470 0 1 {name=l28 lab=FN}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CX1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=CX2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=FP}
C {lab_pin.sym} 560 370 0 0 {name=l30 lab=FN}
N 400 430 400 470 {lab=XCM}
N 400 470 560 470 {lab=XCM}
N 560 470 560 430 {lab=XCM}
C {lab_pin.sym} 480 470 3 0 {name=l31 lab=XCM}
T {triode, megohms, XCM at the
FP and FN mean at DC} -60 520 0 0 0.2 0.2 {}
T {holds XCM to the FP and FN
mean at high frequency} 360 540 0 0 0.2 0.2 {}
T {Miller compensation} 600 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MZ1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -40 0 0 {name=l32 lab=VSSA}
C {lab_pin.sym} 620 -40 0 1 {name=l33 lab=VDDA}
N 620 -10 620 20 {lab=FP}
C {lab_pin.sym} 620 20 0 0 {name=l34 lab=FP}
N 620 -70 620 -100 {lab=ZP}
N 620 -100 800 -100 {lab=ZP}
N 800 -100 800 -70 {lab=ZP}
C {lab_pin.sym} 700 -100 3 1 {name=l35 lab=ZP}
C {sg13g2_pr/cap_cmim.sym} 800 -40 0 0 {name=CC1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 800 -10 800 40 {lab=OUTP}
N 800 40 920 40 {lab=OUTP}
T {Rz 2/0.5, triode
with the gate at VSSA} 520 70 0 0 0.2 0.2 {}
T {Cc 1 pF, phase margin
above 70 deg at every corner} 620 -170 0 0 0.2 0.2 {}
T {output stage} 900 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M5 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 1 {name=M6 l=0.5u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -200 920 -230 {lab=VDDA}
N 920 -230 920 -290 {lab=VDDA}
N 1280 -200 1280 -230 {lab=VDDA}
N 1280 -230 1280 -290 {lab=VDDA}
C {lab_pin.sym} 920 -290 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 1280 -290 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=FP}
C {lab_pin.sym} 1320 -200 0 1 {name=l39 lab=FN}
T {about 6 uA} 940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M7 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 1 {name=M8 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l40 lab=CMG}
C {lab_pin.sym} 1320 100 0 1 {name=l41 lab=CMG}
N 920 100 920 130 {lab=VSSA}
N 920 130 920 200 {lab=VSSA}
N 1280 100 1280 130 {lab=VSSA}
N 1280 130 1280 200 {lab=VSSA}
C {lab_pin.sym} 920 200 0 0 {name=l42 lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l43 lab=VSSA}
T {sinks, gate is
the CMFB node} 940 150 0 0 0.2 0.2 {}
N 920 -170 920 40 {lab=OUTP}
N 920 40 920 70 {lab=OUTP}
N 1280 -170 1280 40 {lab=OUTN}
N 1280 40 1280 70 {lab=OUTN}
N 920 40 1000 40 {lab=OUTP}
N 1200 40 1280 40 {lab=OUTN}
C {lab_pin.sym} 1000 40 0 1 {name=l44 lab=OUTP}
C {lab_pin.sym} 1200 40 0 0 {name=l45 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -40 0 1 {name=MZ2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -40 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 1620 -40 0 0 {name=l47 lab=VDDA}
N 1620 -10 1620 20 {lab=FN}
C {lab_pin.sym} 1620 20 0 1 {name=l48 lab=FN}
N 1620 -70 1620 -100 {lab=ZN}
N 1620 -100 1400 -100 {lab=ZN}
N 1400 -100 1400 -70 {lab=ZN}
C {lab_pin.sym} 1500 -100 3 1 {name=l49 lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 1400 -40 0 0 {name=CC2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 1400 -10 1400 40 {lab=OUTN}
N 1400 40 1280 40 {lab=OUTN}
T {switched-capacitor common-mode feedback} 700 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 400 0 0 {name=CS1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 400 0 0 {name=CS2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 940 370 0 0 {name=l51 lab=OUTN}
N 760 430 760 460 {lab=CMS}
N 760 460 940 460 {lab=CMS}
N 940 460 940 430 {lab=CMS}
C {lab_pin.sym} 850 460 3 0 {name=l52 lab=CMS}
T {sense} 720 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CR1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=CR2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l53 lab=RPT}
C {lab_pin.sym} 1280 370 0 0 {name=l54 lab=RNT}
N 1120 430 1120 460 {lab=RPB}
N 1280 430 1280 460 {lab=RNB}
C {lab_pin.sym} 1120 460 0 0 {name=l55 lab=RPB}
C {lab_pin.sym} 1280 460 0 0 {name=l56 lab=RNB}
T {refresh, charged to
VCM and IBN in P2} 1080 510 0 0 0.2 0.2 {}
T {CMFB switches, minimum transmission gates for small charge injection} 700 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 650 720 620 {lab=RPT}
C {lab_pin.sym} 720 620 0 1 {name=l100 lab=RPT}
C {lab_pin.sym} 680 680 0 0 {name=l101 lab=P1}
N 720 710 720 740 {lab=OUTP}
C {lab_pin.sym} 720 740 0 1 {name=l102 lab=OUTP}
C {lab_pin.sym} 720 680 0 1 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 820 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 810 790 810 760 {lab=OUTP}
C {lab_pin.sym} 810 760 0 1 {name=l104 lab=OUTP}
C {lab_pin.sym} 770 820 0 0 {name=l105 lab=P1B}
N 810 850 810 880 {lab=RPT}
C {lab_pin.sym} 810 880 0 1 {name=l106 lab=RPT}
C {lab_pin.sym} 810 820 0 1 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 680 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 650 940 620 {lab=RPB}
C {lab_pin.sym} 940 620 0 1 {name=l108 lab=RPB}
C {lab_pin.sym} 900 680 0 0 {name=l109 lab=P1}
N 940 710 940 740 {lab=CMS}
C {lab_pin.sym} 940 740 0 1 {name=l110 lab=CMS}
C {lab_pin.sym} 940 680 0 1 {name=l111 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1010 820 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1030 790 1030 760 {lab=CMS}
C {lab_pin.sym} 1030 760 0 1 {name=l112 lab=CMS}
C {lab_pin.sym} 990 820 0 0 {name=l113 lab=P1B}
N 1030 850 1030 880 {lab=RPB}
C {lab_pin.sym} 1030 880 0 1 {name=l114 lab=RPB}
C {lab_pin.sym} 1030 820 0 1 {name=l115 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 680 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 650 1160 620 {lab=RNT}
C {lab_pin.sym} 1160 620 0 1 {name=l116 lab=RNT}
C {lab_pin.sym} 1120 680 0 0 {name=l117 lab=P1}
N 1160 710 1160 740 {lab=OUTN}
C {lab_pin.sym} 1160 740 0 1 {name=l118 lab=OUTN}
C {lab_pin.sym} 1160 680 0 1 {name=l119 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 820 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1250 790 1250 760 {lab=OUTN}
C {lab_pin.sym} 1250 760 0 1 {name=l120 lab=OUTN}
C {lab_pin.sym} 1210 820 0 0 {name=l121 lab=P1B}
N 1250 850 1250 880 {lab=RNT}
C {lab_pin.sym} 1250 880 0 1 {name=l122 lab=RNT}
C {lab_pin.sym} 1250 820 0 1 {name=l123 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 650 1380 620 {lab=RNB}
C {lab_pin.sym} 1380 620 0 1 {name=l124 lab=RNB}
C {lab_pin.sym} 1340 680 0 0 {name=l125 lab=P1}
N 1380 710 1380 740 {lab=CMS}
C {lab_pin.sym} 1380 740 0 1 {name=l126 lab=CMS}
C {lab_pin.sym} 1380 680 0 1 {name=l127 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 820 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 790 1470 760 {lab=CMS}
C {lab_pin.sym} 1470 760 0 1 {name=l128 lab=CMS}
C {lab_pin.sym} 1430 820 0 0 {name=l129 lab=P1B}
N 1470 850 1470 880 {lab=RNB}
C {lab_pin.sym} 1470 880 0 1 {name=l130 lab=RNB}
C {lab_pin.sym} 1470 820 0 1 {name=l131 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 680 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 650 1600 620 {lab=RPT}
C {lab_pin.sym} 1600 620 0 1 {name=l132 lab=RPT}
C {lab_pin.sym} 1560 680 0 0 {name=l133 lab=P2}
N 1600 710 1600 740 {lab=VCM}
C {lab_pin.sym} 1600 740 0 1 {name=l134 lab=VCM}
C {lab_pin.sym} 1600 680 0 1 {name=l135 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 820 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1690 790 1690 760 {lab=VCM}
C {lab_pin.sym} 1690 760 0 1 {name=l136 lab=VCM}
C {lab_pin.sym} 1650 820 0 0 {name=l137 lab=P2B}
N 1690 850 1690 880 {lab=RPT}
C {lab_pin.sym} 1690 880 0 1 {name=l138 lab=RPT}
C {lab_pin.sym} 1690 820 0 1 {name=l139 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 680 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 650 1820 620 {lab=RPB}
C {lab_pin.sym} 1820 620 0 1 {name=l140 lab=RPB}
C {lab_pin.sym} 1780 680 0 0 {name=l141 lab=P2}
N 1820 710 1820 740 {lab=IBN}
C {lab_pin.sym} 1820 740 0 1 {name=l142 lab=IBN}
C {lab_pin.sym} 1820 680 0 1 {name=l143 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1890 820 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1910 790 1910 760 {lab=IBN}
C {lab_pin.sym} 1910 760 0 1 {name=l144 lab=IBN}
C {lab_pin.sym} 1870 820 0 0 {name=l145 lab=P2B}
N 1910 850 1910 880 {lab=RPB}
C {lab_pin.sym} 1910 880 0 1 {name=l146 lab=RPB}
C {lab_pin.sym} 1910 820 0 1 {name=l147 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 680 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 650 2040 620 {lab=RNT}
C {lab_pin.sym} 2040 620 0 1 {name=l148 lab=RNT}
C {lab_pin.sym} 2000 680 0 0 {name=l149 lab=P2}
N 2040 710 2040 740 {lab=VCM}
C {lab_pin.sym} 2040 740 0 1 {name=l150 lab=VCM}
C {lab_pin.sym} 2040 680 0 1 {name=l151 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2110 820 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2130 790 2130 760 {lab=VCM}
C {lab_pin.sym} 2130 760 0 1 {name=l152 lab=VCM}
C {lab_pin.sym} 2090 820 0 0 {name=l153 lab=P2B}
N 2130 850 2130 880 {lab=RNT}
C {lab_pin.sym} 2130 880 0 1 {name=l154 lab=RNT}
C {lab_pin.sym} 2130 820 0 1 {name=l155 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 680 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2260 650 2260 620 {lab=RNB}
C {lab_pin.sym} 2260 620 0 1 {name=l156 lab=RNB}
C {lab_pin.sym} 2220 680 0 0 {name=l157 lab=P2}
N 2260 710 2260 740 {lab=IBN}
C {lab_pin.sym} 2260 740 0 1 {name=l158 lab=IBN}
C {lab_pin.sym} 2260 680 0 1 {name=l159 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 820 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2350 790 2350 760 {lab=IBN}
C {lab_pin.sym} 2350 760 0 1 {name=l160 lab=IBN}
C {lab_pin.sym} 2310 820 0 0 {name=l161 lab=P2B}
N 2350 850 2350 880 {lab=RNB}
C {lab_pin.sym} 2350 880 0 1 {name=l162 lab=RNB}
C {lab_pin.sym} 2350 820 0 1 {name=l163 lab=VDDA}
T {estimated wire loads, until the cell is drawn} -620 940 0 0 0.3 0.3 {}
C {capa.sym} -600 1040 0 0 {name=CwFP m=1 value=5f}
C {lab_pin.sym} -600 1010 0 0 {name=l164 lab=FP}
C {capa.sym} -480 1040 0 0 {name=CwFN m=1 value=5f}
C {lab_pin.sym} -480 1010 0 0 {name=l165 lab=FN}
C {capa.sym} -360 1040 0 0 {name=CwOUTP m=1 value=5f}
C {lab_pin.sym} -360 1010 0 0 {name=l166 lab=OUTP}
C {capa.sym} -240 1040 0 0 {name=CwOUTN m=1 value=5f}
C {lab_pin.sym} -240 1010 0 0 {name=l167 lab=OUTN}
C {capa.sym} -120 1040 0 0 {name=CwTAIL m=1 value=3f}
C {lab_pin.sym} -120 1010 0 0 {name=l168 lab=TAIL}
C {capa.sym} 0 1040 0 0 {name=CwXCM m=1 value=3f}
C {lab_pin.sym} 0 1010 0 0 {name=l169 lab=XCM}
C {capa.sym} 120 1040 0 0 {name=CwZP m=1 value=2f}
C {lab_pin.sym} 120 1010 0 0 {name=l170 lab=ZP}
C {capa.sym} 240 1040 0 0 {name=CwZN m=1 value=2f}
C {lab_pin.sym} 240 1010 0 0 {name=l171 lab=ZN}
C {capa.sym} 360 1040 0 0 {name=CwRPT m=1 value=1f}
C {lab_pin.sym} 360 1010 0 0 {name=l172 lab=RPT}
C {capa.sym} 480 1040 0 0 {name=CwRPB m=1 value=1f}
C {lab_pin.sym} 480 1010 0 0 {name=l173 lab=RPB}
C {capa.sym} 600 1040 0 0 {name=CwRNT m=1 value=1f}
C {lab_pin.sym} 600 1010 0 0 {name=l174 lab=RNT}
C {capa.sym} 720 1040 0 0 {name=CwRNB m=1 value=1f}
C {lab_pin.sym} 720 1010 0 0 {name=l175 lab=RNB}
N -600 1070 -600 1100 {lab=VSSA}
N -480 1070 -480 1100 {lab=VSSA}
N -360 1070 -360 1100 {lab=VSSA}
N -240 1070 -240 1100 {lab=VSSA}
N -120 1070 -120 1100 {lab=VSSA}
N 0 1070 0 1100 {lab=VSSA}
N 120 1070 120 1100 {lab=VSSA}
N 240 1070 240 1100 {lab=VSSA}
N 360 1070 360 1100 {lab=VSSA}
N 480 1070 480 1100 {lab=VSSA}
N 600 1070 600 1100 {lab=VSSA}
N 720 1070 720 1100 {lab=VSSA}
N -600 1100 720 1100 {lab=VSSA}
C {lab_pin.sym} -600 1100 0 0 {name=l176 lab=VSSA}
T {long routes 5 fF, inner nodes 1 to 3 fF} -620 1140 0 0 0.2 0.2 {}
