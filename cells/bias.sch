v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -440 0 0 {name=p4 lab=IB_OTA1}
C {opin.sym} -400 -420 0 0 {name=p5 lab=IB_OTA2}
C {opin.sym} -400 -400 0 0 {name=p6 lab=IB_CMP}
T {input diode, cascoded} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCIN l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NX}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {cascode holds NY at NX, else the 1 uA leg runs 5 to 19 % high} 45 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNIN l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=NX}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=NX}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSSA}
T {five fingers against one, so the PMOS diode runs at 1 uA} 405 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNCREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=PREF}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=NY}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=NY}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=NX}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSSA}
T {PMOS bank, 5 uA an output} -40 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPREF l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=PREF}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PREF}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDDA}
T {L 4u for output resistance and matching} 45 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MPOTA1 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l21 lab=IB_OTA1}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=PREF}
C {lab_pin.sym} 380 230 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=VDDA}
T {outputs at 0.25 to 0.6 V leave 0.45 V for the PMOS} 405 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MPOTA2 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l25 lab=IB_OTA2}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=PREF}
C {lab_pin.sym} 740 230 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MPCMP l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l29 lab=IB_CMP}
C {lab_pin.sym} 1060 260 0 0 {name=l30 lab=PREF}
C {lab_pin.sym} 1100 230 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1100 260 0 1 {name=l32 lab=VDDA}
T {wire loads} -40 450 0 0 0.3 0.3 {}
C {capa.sym} 0 520 0 0 {name=CwNX m=1 value=2f}
C {lab_pin.sym} 0 490 0 0 {name=l33 lab=NX}
C {lab_pin.sym} 0 550 0 0 {name=l34 lab=VSSA}
C {capa.sym} 360 520 0 0 {name=CwPREF m=1 value=2f}
C {lab_pin.sym} 360 490 0 0 {name=l35 lab=PREF}
C {lab_pin.sym} 360 550 0 0 {name=l36 lab=VSSA}
C {capa.sym} 720 520 0 0 {name=CwNY m=1 value=2f}
C {lab_pin.sym} 720 490 0 0 {name=l37 lab=NY}
C {lab_pin.sym} 720 550 0 0 {name=l38 lab=VSSA}
