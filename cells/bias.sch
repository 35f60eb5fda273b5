v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -340 0 0 {name=p4 lab=IB_OTA1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=IB_OTA2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=IB_CMP}
T {Bias mirror bank, 5 uA in, 5 uA out to each block} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNCIN l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=NX}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 20 100 0 1 {name=l10 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNIN l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=NX}
C {lab_pin.sym} 20 330 0 1 {name=l12 lab=VSSA}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=NX}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNCREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=PREF}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=NY}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=IBIAS}
C {lab_pin.sym} 220 100 0 1 {name=l18 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=NY}
C {lab_pin.sym} 220 330 0 1 {name=l20 lab=VSSA}
C {lab_pin.sym} 180 300 0 0 {name=l21 lab=NX}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=VSSA}
T {Five fingers against one: the PMOS diode runs at 1 uA,
so the bank draws 16 uA of VDDA with three 5 uA outputs} -60 360 0 0 0.2 0.2 {}
T {Cascodes hold NY at NX. Without them the 1 uA leg sees 0.3 to 0.5 V
more drain voltage than the input diode and runs 5 to 19 % high} -60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPREF l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 420 -70 0 1 {name=l24 lab=PREF}
C {lab_pin.sym} 380 -100 0 0 {name=l25 lab=PREF}
C {lab_pin.sym} 420 -100 0 1 {name=l26 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPOTA1 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 -70 0 1 {name=l28 lab=IB_OTA1}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=PREF}
C {lab_pin.sym} 620 -100 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPOTA2 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 820 -70 0 1 {name=l32 lab=IB_OTA2}
C {lab_pin.sym} 780 -100 0 0 {name=l33 lab=PREF}
C {lab_pin.sym} 820 -100 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPCMP l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1020 -70 0 1 {name=l36 lab=IB_CMP}
C {lab_pin.sym} 980 -100 0 0 {name=l37 lab=PREF}
C {lab_pin.sym} 1020 -100 0 1 {name=l38 lab=VDDA}
T {L=4u for output resistance and matching.
Outputs sit at 0.25 to 0.6 V, leaving 0.45 V or more for the PMOS at 1.08 V} 340 -220 0 0 0.2 0.2 {}
