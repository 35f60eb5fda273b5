v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1: two-stage Miller OTA, NMOS input at VCMI = 0.85 V, switched-capacitor CMFB} -700 -600 0 0 0.4 0.4 {}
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
T {bias} -620 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 0 {name=MB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 100 -580 40 {lab=IBN}
N -580 40 -540 40 {lab=IBN}
N -540 40 -540 70 {lab=IBN}
N -540 -20 -540 40 {lab=IBN}
C {lab_pin.sym} -540 -20 0 0 {name=l1 lab=IBN}
N -540 130 -540 200 {lab=VSSA}
C {lab_pin.sym} -540 200 0 0 {name=l2 lab=VSSA}
C {lab_pin.sym} -540 100 0 1 {name=l3 lab=VSSA}
T {IBN diode, 5 uA
same L as every
NMOS mirror} -700 150 0 0 0.2 0.2 {}
T {first stage} -20 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=6u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 1 {name=M4 l=6u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -230 20 -290 {lab=VDDA}
N 380 -230 380 -290 {lab=VDDA}
C {lab_pin.sym} 20 -290 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 380 -290 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=VDDA}
N -20 -200 -20 -260 {lab=XCM}
N -20 -260 200 -260 {lab=XCM}
N 200 -260 420 -260 {lab=XCM}
N 420 -260 420 -200 {lab=XCM}
C {lab_pin.sym} 200 -260 3 1 {name=l8 lab=XCM}
T {loads 240/6, W/L 40 for FP
headroom, 1440 um2 for flicker,
gm3/gm1 near 1.8} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M1 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 1 {name=M2 l=10u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -170 20 -90 {lab=FP}
N 380 -170 380 -90 {lab=FN}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 380 -130 0 0 {name=l10 lab=FN}
C {lab_pin.sym} -20 -60 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 420 -60 0 1 {name=l12 lab=INN}
C {lab_pin.sym} 20 -60 0 1 {name=l13 lab=VSSA}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=VSSA}
T {pair 20/10, 200 um2 for flicker,
W/L 2 keeps Vgs high so the pair
stays out of triode at slow, 0.85 V} 440 -80 0 0 0.2 0.2 {}
N 20 -30 20 20 {lab=TAIL}
N 380 -30 380 20 {lab=TAIL}
N 20 20 60 20 {lab=TAIL}
N 60 20 140 20 {lab=TAIL}
N 140 20 220 20 {lab=TAIL}
N 220 20 300 20 {lab=TAIL}
N 300 20 380 20 {lab=TAIL}
C {lab_pin.sym} 200 20 3 0 {name=l15 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=MT1 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=MT2 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MT3 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=MT4 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 70 60 20 {lab=TAIL}
N 140 70 140 20 {lab=TAIL}
N 220 70 220 20 {lab=TAIL}
N 300 70 300 20 {lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=IBN}
C {lab_pin.sym} 100 100 0 0 {name=l17 lab=IBN}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=IBN}
C {lab_pin.sym} 260 100 0 0 {name=l19 lab=IBN}
C {lab_pin.sym} 60 100 0 1 {name=l20 lab=VSSA}
C {lab_pin.sym} 140 100 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 220 100 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 300 100 0 1 {name=l23 lab=VSSA}
N 60 130 60 200 {lab=VSSA}
N 140 130 140 200 {lab=VSSA}
N 220 130 220 200 {lab=VSSA}
N 300 130 300 200 {lab=VSSA}
N 60 200 140 200 {lab=VSSA}
N 140 200 220 200 {lab=VSSA}
N 220 200 300 200 {lab=VSSA}
C {lab_pin.sym} 60 200 0 0 {name=l24 lab=VSSA}
T {tail 4 x 12/2, about 20 uA,
gm1 for wc at slow} 320 140 0 0 0.2 0.2 {}
T {cross-coupled, about 1 % of the
loads, cancels part of the pair
gds for gain} -440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MX1 l=6u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 0 {name=MX2 l=6u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -240 -230 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} -380 -200 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -240 -200 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} -380 -170 0 1 {name=l29 lab=FP}
C {lab_pin.sym} -420 -200 0 0 {name=l30 lab=FN}
C {lab_pin.sym} -240 -170 0 1 {name=l31 lab=FN}
C {lab_pin.sym} -280 -200 0 0 {name=l32 lab=FP}
T {first-stage common mode} -20 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MR1 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MR2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=XCM}
C {lab_pin.sym} 180 370 0 1 {name=l34 lab=XCM}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} 140 400 0 0 {name=l36 lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 180 400 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l81 lab=FP}
C {lab_pin.sym} 180 430 0 1 {name=l82 lab=FN}
N 320 470 460 470 {lab=XCM}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CX1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=CX2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
N 320 430 320 470 {lab=XCM}
N 460 430 460 470 {lab=XCM}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=FP}
C {lab_pin.sym} 460 370 0 0 {name=l40 lab=FN}
C {lab_pin.sym} 390 470 3 0 {name=l41 lab=XCM}
T {triode, megohms, XCM at the
FP and FN mean at DC} -60 500 0 0 0.2 0.2 {}
T {1.2 pF, holds XCM to the FP and FN mean
above the MR and load-gate pole, keeps the
common-mode margin with the large loads} 280 500 0 0 0.2 0.2 {}
T {output stage} 700 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 1 {name=M6 l=0.5u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -230 820 -290 {lab=VDDA}
N 1180 -230 1180 -290 {lab=VDDA}
C {lab_pin.sym} 820 -290 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1180 -290 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 820 -200 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l46 lab=FP}
C {lab_pin.sym} 1220 -200 0 1 {name=l47 lab=FN}
T {72/0.5, about 27 uA, short L
for low Cgs on FP, gm5 for the
second pole at fast} 560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M7 l=2u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 1 {name=M8 l=2u w=60u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l48 lab=CMG}
C {lab_pin.sym} 1220 100 0 1 {name=l49 lab=CMG}
C {lab_pin.sym} 820 100 0 1 {name=l50 lab=VSSA}
C {lab_pin.sym} 1180 100 0 0 {name=l51 lab=VSSA}
N 820 130 820 200 {lab=VSSA}
N 1180 130 1180 200 {lab=VSSA}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VSSA}
C {lab_pin.sym} 1180 200 0 1 {name=l53 lab=VSSA}
T {sinks 6 x the IBN diode,
gate is the CMFB node} 560 150 0 0 0.2 0.2 {}
N 820 -170 820 40 {lab=OUTP}
N 820 40 820 70 {lab=OUTP}
N 1180 -170 1180 40 {lab=OUTN}
N 1180 40 1180 70 {lab=OUTN}
N 820 40 900 40 {lab=OUTP}
N 1100 40 1180 40 {lab=OUTN}
C {lab_pin.sym} 900 40 0 1 {name=l54 lab=OUTP}
C {lab_pin.sym} 1100 40 0 0 {name=l55 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=MZ1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -80 0 1 {name=MZ2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -110 0 1 {name=l56 lab=FP}
C {lab_pin.sym} 660 -80 0 1 {name=l57 lab=FP}
C {lab_pin.sym} 620 -80 0 0 {name=l58 lab=ZG}
C {lab_pin.sym} 1340 -110 0 0 {name=l59 lab=FN}
C {lab_pin.sym} 1340 -80 0 0 {name=l60 lab=FN}
C {lab_pin.sym} 1380 -80 0 1 {name=l61 lab=ZG}
C {sg13g2_pr/cap_cmim.sym} 660 10 0 0 {name=CC1 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1340 10 0 0 {name=CC2 model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
N 660 -50 660 -20 {lab=ZP}
N 1340 -50 1340 -20 {lab=ZN}
C {lab_pin.sym} 660 -35 0 0 {name=l62 lab=ZP}
C {lab_pin.sym} 1340 -35 0 1 {name=l63 lab=ZN}
C {lab_pin.sym} 660 40 0 0 {name=l64 lab=OUTP}
C {lab_pin.sym} 1340 40 0 1 {name=l65 lab=OUTN}
T {Cc 1.7 pF, phase margin
at the fast corner} 440 60 0 0 0.2 0.2 {}
T {Rz 16/0.5 triode, Vsg from the ZG
chain, so Rz gm5 stays at 1.7 to 2.5} 1380 -30 0 0 0.2 0.2 {}
T {nulling-resistor bias} 1560 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MZA l=0.5u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 -230 1620 -290 {lab=VDDA}
C {lab_pin.sym} 1620 -290 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 1620 -200 0 1 {name=l67 lab=VDDA}
N 1580 -200 1580 -150 {lab=ZA}
N 1580 -150 1620 -150 {lab=ZA}
N 1620 -170 1620 -150 {lab=ZA}
N 1620 -150 1620 -120 {lab=ZA}
C {lab_pin.sym} 1620 -135 0 1 {name=l68 lab=ZA}
T {replica of M5 current density,
ZA sits at the FP level} 1680 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -90 0 0 {name=MZD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -90 0 1 {name=l69 lab=ZA}
N 1580 -90 1580 -40 {lab=ZG}
N 1580 -40 1620 -40 {lab=ZG}
N 1620 -60 1620 -40 {lab=ZG}
N 1620 -40 1620 70 {lab=ZG}
C {lab_pin.sym} 1620 10 0 1 {name=l70 lab=ZG}
T {diode in its own well, its Vsg is
the Vsg of MZ1 and MZ2} 1680 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MZB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l71 lab=IBN}
C {lab_pin.sym} 1620 100 0 1 {name=l72 lab=VSSA}
N 1620 130 1620 200 {lab=VSSA}
C {lab_pin.sym} 1620 200 0 0 {name=l73 lab=VSSA}
T {about 2.2 uA} 1680 90 0 0 0.2 0.2 {}
T {switched-capacitor common-mode feedback} 700 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 400 0 0 {name=CS1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 400 0 0 {name=CS2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 880 370 0 1 {name=l75 lab=OUTN}
N 760 430 760 460 {lab=CMS}
N 760 460 880 460 {lab=CMS}
N 880 430 880 460 {lab=CMS}
C {lab_pin.sym} 820 460 3 0 {name=l76 lab=CMS}
T {sense, 0.1 pF a side} 720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CR1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 400 0 0 {name=CR2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l77 lab=RPT}
C {lab_pin.sym} 1040 430 0 0 {name=l78 lab=RPB}
C {lab_pin.sym} 1160 370 0 1 {name=l79 lab=RNT}
C {lab_pin.sym} 1160 430 0 1 {name=l80 lab=RNB}
T {refresh, 0.1 pF, charged to
VCM and IBN in P2} 1000 490 0 0 0.2 0.2 {}
T {CMFB switches, minimum transmission gates for small charge injection} 700 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 650 0 1 {name=l100 lab=RPT}
C {lab_pin.sym} 680 680 0 0 {name=l101 lab=P1}
C {lab_pin.sym} 720 710 0 1 {name=l102 lab=OUTP}
C {lab_pin.sym} 720 680 0 1 {name=l103 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 790 800 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 810 770 0 1 {name=l104 lab=OUTP}
C {lab_pin.sym} 770 800 0 0 {name=l105 lab=P1B}
C {lab_pin.sym} 810 830 0 1 {name=l106 lab=RPT}
C {lab_pin.sym} 810 800 0 1 {name=l107 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 650 0 1 {name=l108 lab=RPB}
C {lab_pin.sym} 880 680 0 0 {name=l109 lab=P1}
C {lab_pin.sym} 920 710 0 1 {name=l110 lab=CMS}
C {lab_pin.sym} 920 680 0 1 {name=l111 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 800 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 770 0 1 {name=l112 lab=CMS}
C {lab_pin.sym} 970 800 0 0 {name=l113 lab=P1B}
C {lab_pin.sym} 1010 830 0 1 {name=l114 lab=RPB}
C {lab_pin.sym} 1010 800 0 1 {name=l115 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 680 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 650 0 1 {name=l116 lab=RNT}
C {lab_pin.sym} 1080 680 0 0 {name=l117 lab=P1}
C {lab_pin.sym} 1120 710 0 1 {name=l118 lab=OUTN}
C {lab_pin.sym} 1120 680 0 1 {name=l119 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 800 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1210 770 0 1 {name=l120 lab=OUTN}
C {lab_pin.sym} 1170 800 0 0 {name=l121 lab=P1B}
C {lab_pin.sym} 1210 830 0 1 {name=l122 lab=RNT}
C {lab_pin.sym} 1210 800 0 1 {name=l123 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 650 0 1 {name=l124 lab=RNB}
C {lab_pin.sym} 1280 680 0 0 {name=l125 lab=P1}
C {lab_pin.sym} 1320 710 0 1 {name=l126 lab=CMS}
C {lab_pin.sym} 1320 680 0 1 {name=l127 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 800 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1410 770 0 1 {name=l128 lab=CMS}
C {lab_pin.sym} 1370 800 0 0 {name=l129 lab=P1B}
C {lab_pin.sym} 1410 830 0 1 {name=l130 lab=RNB}
C {lab_pin.sym} 1410 800 0 1 {name=l131 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 680 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 650 0 1 {name=l132 lab=RPT}
C {lab_pin.sym} 1480 680 0 0 {name=l133 lab=P2}
C {lab_pin.sym} 1520 710 0 1 {name=l134 lab=VCM}
C {lab_pin.sym} 1520 680 0 1 {name=l135 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1590 800 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1610 770 0 1 {name=l136 lab=VCM}
C {lab_pin.sym} 1570 800 0 0 {name=l137 lab=P2B}
C {lab_pin.sym} 1610 830 0 1 {name=l138 lab=RPT}
C {lab_pin.sym} 1610 800 0 1 {name=l139 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 680 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 650 0 1 {name=l140 lab=RPB}
C {lab_pin.sym} 1680 680 0 0 {name=l141 lab=P2}
C {lab_pin.sym} 1720 710 0 1 {name=l142 lab=IBN}
C {lab_pin.sym} 1720 680 0 1 {name=l143 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 800 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1810 770 0 1 {name=l144 lab=IBN}
C {lab_pin.sym} 1770 800 0 0 {name=l145 lab=P2B}
C {lab_pin.sym} 1810 830 0 1 {name=l146 lab=RPB}
C {lab_pin.sym} 1810 800 0 1 {name=l147 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 680 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 650 0 1 {name=l148 lab=RNT}
C {lab_pin.sym} 1880 680 0 0 {name=l149 lab=P2}
C {lab_pin.sym} 1920 710 0 1 {name=l150 lab=VCM}
C {lab_pin.sym} 1920 680 0 1 {name=l151 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1990 800 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2010 770 0 1 {name=l152 lab=VCM}
C {lab_pin.sym} 1970 800 0 0 {name=l153 lab=P2B}
C {lab_pin.sym} 2010 830 0 1 {name=l154 lab=RNT}
C {lab_pin.sym} 2010 800 0 1 {name=l155 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 680 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l156 lab=RNB}
C {lab_pin.sym} 2080 680 0 0 {name=l157 lab=P2}
C {lab_pin.sym} 2120 710 0 1 {name=l158 lab=IBN}
C {lab_pin.sym} 2120 680 0 1 {name=l159 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2190 800 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2210 770 0 1 {name=l160 lab=IBN}
C {lab_pin.sym} 2170 800 0 0 {name=l161 lab=P2B}
C {lab_pin.sym} 2210 830 0 1 {name=l162 lab=RNB}
C {lab_pin.sym} 2210 800 0 1 {name=l163 lab=VDDA}
T {estimated wire loads, until the cell is drawn} -620 940 0 0 0.3 0.3 {}
C {capa.sym} -600 1040 0 0 {name=CwFP m=1 value=5f}
C {lab_pin.sym} -600 1010 0 0 {name=l164 lab=FP}
C {lab_pin.sym} -600 1070 0 0 {name=l165 lab=VSSA}
C {capa.sym} -480 1040 0 0 {name=CwFN m=1 value=5f}
C {lab_pin.sym} -480 1010 0 0 {name=l166 lab=FN}
C {lab_pin.sym} -480 1070 0 0 {name=l167 lab=VSSA}
C {capa.sym} -360 1040 0 0 {name=CwOUTP m=1 value=5f}
C {lab_pin.sym} -360 1010 0 0 {name=l168 lab=OUTP}
C {lab_pin.sym} -360 1070 0 0 {name=l169 lab=VSSA}
C {capa.sym} -240 1040 0 0 {name=CwOUTN m=1 value=5f}
C {lab_pin.sym} -240 1010 0 0 {name=l170 lab=OUTN}
C {lab_pin.sym} -240 1070 0 0 {name=l171 lab=VSSA}
C {capa.sym} -120 1040 0 0 {name=CwTAIL m=1 value=3f}
C {lab_pin.sym} -120 1010 0 0 {name=l172 lab=TAIL}
C {lab_pin.sym} -120 1070 0 0 {name=l173 lab=VSSA}
C {capa.sym} 0 1040 0 0 {name=CwXCM m=1 value=3f}
C {lab_pin.sym} 0 1010 0 0 {name=l174 lab=XCM}
C {lab_pin.sym} 0 1070 0 0 {name=l175 lab=VSSA}
C {capa.sym} 120 1040 0 0 {name=CwZG m=1 value=3f}
C {lab_pin.sym} 120 1010 0 0 {name=l176 lab=ZG}
C {lab_pin.sym} 120 1070 0 0 {name=l177 lab=VSSA}
C {capa.sym} 240 1040 0 0 {name=CwZP m=1 value=2f}
C {lab_pin.sym} 240 1010 0 0 {name=l178 lab=ZP}
C {lab_pin.sym} 240 1070 0 0 {name=l179 lab=VSSA}
C {capa.sym} 360 1040 0 0 {name=CwZN m=1 value=2f}
C {lab_pin.sym} 360 1010 0 0 {name=l180 lab=ZN}
C {lab_pin.sym} 360 1070 0 0 {name=l181 lab=VSSA}
C {capa.sym} 480 1040 0 0 {name=CwZA m=1 value=1f}
C {lab_pin.sym} 480 1010 0 0 {name=l182 lab=ZA}
C {lab_pin.sym} 480 1070 0 0 {name=l183 lab=VSSA}
C {capa.sym} 600 1040 0 0 {name=CwRPT m=1 value=1f}
C {lab_pin.sym} 600 1010 0 0 {name=l184 lab=RPT}
C {lab_pin.sym} 600 1070 0 0 {name=l185 lab=VSSA}
C {capa.sym} 720 1040 0 0 {name=CwRPB m=1 value=1f}
C {lab_pin.sym} 720 1010 0 0 {name=l186 lab=RPB}
C {lab_pin.sym} 720 1070 0 0 {name=l187 lab=VSSA}
C {capa.sym} 840 1040 0 0 {name=CwRNT m=1 value=1f}
C {lab_pin.sym} 840 1010 0 0 {name=l188 lab=RNT}
C {lab_pin.sym} 840 1070 0 0 {name=l189 lab=VSSA}
C {capa.sym} 960 1040 0 0 {name=CwRNB m=1 value=1f}
C {lab_pin.sym} 960 1010 0 0 {name=l190 lab=RNB}
C {lab_pin.sym} 960 1070 0 0 {name=l191 lab=VSSA}
T {long routes 5 fF, inner nodes 1 to 3 fF} -620 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 380 0 0 {name=MSP1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 480 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 350 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} -1080 380 0 1 {name=l202 lab=VDDA}
C {lab_pin.sym} -1080 510 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} -1080 480 0 1 {name=l204 lab=VSSA}
N -1080 410 -1080 450 {lab=SDP}
N -1120 380 -1120 480 {lab=FP}
C {lab_pin.sym} -1120 430 0 0 {name=l205 lab=FP}
N -1080 430 -980 430 {lab=SDP}
N -980 430 -980 480 {lab=SDP}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 480 0 0 {name=MST1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 450 0 1 {name=l206 lab=XCM}
C {lab_pin.sym} -940 510 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} -940 480 0 1 {name=l208 lab=VSSA}
C {lab_pin.sym} -1040 430 0 1 {name=l209 lab=SDP}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 380 0 0 {name=MSP2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 480 0 0 {name=MSN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -840 350 0 1 {name=l210 lab=VDDA}
C {lab_pin.sym} -840 380 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} -840 510 0 1 {name=l212 lab=VSSA}
C {lab_pin.sym} -840 480 0 1 {name=l213 lab=VSSA}
N -840 410 -840 450 {lab=SDN}
N -880 380 -880 480 {lab=FN}
C {lab_pin.sym} -880 430 0 0 {name=l214 lab=FN}
N -840 430 -740 430 {lab=SDN}
N -740 430 -740 480 {lab=SDN}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 480 0 0 {name=MST2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -700 450 0 1 {name=l215 lab=XCM}
C {lab_pin.sym} -700 510 0 1 {name=l216 lab=VSSA}
C {lab_pin.sym} -700 480 0 1 {name=l217 lab=VSSA}
C {lab_pin.sym} -800 430 0 1 {name=l218 lab=SDN}
T {start-up detectors, trip near Vtn. The supply
ramp couples XCM high through the load gates and
shuts the loads off; FP or FN under the trip then
pulls XCM down. Off in operation (FP near 0.6 V)} -1140 540 0 0 0.2 0.2 {}
C {capa.sym} 1080 1040 0 0 {name=CwSDP m=1 value=1f}
C {lab_pin.sym} 1080 1010 0 0 {name=l219 lab=SDP}
C {lab_pin.sym} 1080 1070 0 0 {name=l220 lab=VSSA}
C {capa.sym} 1200 1040 0 0 {name=CwSDN m=1 value=1f}
C {lab_pin.sym} 1200 1010 0 0 {name=l221 lab=SDN}
C {lab_pin.sym} 1200 1070 0 0 {name=l222 lab=VSSA}
