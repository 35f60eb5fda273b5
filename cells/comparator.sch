v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=RST}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -180 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=IBN}
T {bias and tail} -50 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=IBN}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=IBN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSSA}
T {reference diode, same device as the tail} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 180 400 0 0 {name=l14 lab=IBN}
C {lab_pin.sym} 220 430 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 400 0 1 {name=l16 lab=VSSA}
T {tail 5 uA} 260 380 0 0 0.2 0.2 {}
T {input pair} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M1 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 80 250 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 120 280 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 120 250 0 1 {name=l20 lab=VSSA}
T {pair 12u/0.5u: weak inversion for gm/I, 6 um2 a device for offset} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l21 lab=DN}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 420 280 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=VSSA}
T {PMOS mirrors into the latch} 50 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 50 0 0 {name=MPD1 l=1u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 80 0 1 {name=l25 lab=DP}
C {lab_pin.sym} 80 50 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 120 20 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 120 50 0 1 {name=l28 lab=VDDA}
T {diode 5 fingers, output 8: 1.6 x 2.5 uA = 4 uA a latch side} 160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MPD2 l=1u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 80 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 380 50 0 0 {name=l30 lab=DN}
C {lab_pin.sym} 420 20 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 420 50 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 50 0 0 {name=MPO1 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 80 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 680 50 0 0 {name=l34 lab=DP}
C {lab_pin.sym} 720 20 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 720 50 0 1 {name=l36 lab=VDDA}
T {L 1u keeps gm/I near 12, so the mirror adds little offset} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=MPO2 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 80 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 980 50 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 1020 20 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1020 50 0 1 {name=l40 lab=VDDA}
T {latch and reset} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=ML1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 680 250 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 720 280 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 720 250 0 1 {name=l44 lab=VSSA}
T {latch 2u/0.5u: about 14 fF a node with its load, C/gm 0.2 ns at typical} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=ML2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 1020 280 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 1020 250 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 680 400 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 720 430 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 720 400 0 1 {name=l52 lab=VSSA}
T {reset, small to keep the latch nodes light} 760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l53 lab=OUTN}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 1020 430 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1020 400 0 1 {name=l56 lab=VSSA}
T {wire loads} 1280 20 0 0 0.2 0.2 {}
C {capa.sym} 1300 100 0 0 {name=CwP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 70 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1300 130 0 0 {name=l58 lab=VSSA}
T {route to decision_logic} 1360 80 0 0 0.2 0.2 {}
C {capa.sym} 1400 100 0 0 {name=CwN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 70 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 1400 130 0 0 {name=l60 lab=VSSA}
