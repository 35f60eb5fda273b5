v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS into a cascoded NMOS diode, a 1 uA leg into the PMOS diode, a 5 uA PMOS source to each block} -520 -520 0 0 0.3 0.3 {}
C {iopin.sym} -520 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -520 150 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -520 -150 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 320 -130 1 0 {name=p4 lab=IB_OTA1}
C {opin.sym} 520 -130 1 0 {name=p5 lab=IB_OTA2}
C {opin.sym} 720 -130 1 0 {name=p6 lab=IB_CMP}
N -520 -400 20 -400 {lab=VDDA}
N 20 -400 320 -400 {lab=VDDA}
N 320 -400 520 -400 {lab=VDDA}
N 520 -400 720 -400 {lab=VDDA}
N 20 -400 20 -330 {lab=VDDA}
N 320 -400 320 -330 {lab=VDDA}
N 520 -400 520 -330 {lab=VDDA}
N 720 -400 720 -330 {lab=VDDA}
N -520 150 -280 150 {lab=VSSA}
N -280 150 -200 150 {lab=VSSA}
N -200 150 20 150 {lab=VSSA}
N 20 150 100 150 {lab=VSSA}
N -280 80 -280 150 {lab=VSSA}
N 20 80 20 150 {lab=VSSA}
N -200 60 -200 150 {lab=VSSA}
N 100 10 100 150 {lab=VSSA}
N -520 -150 -320 -150 {lab=IBIAS}
N -320 -150 -280 -150 {lab=IBIAS}
N -320 -150 -320 -100 {lab=IBIAS}
N -280 -150 -280 -130 {lab=IBIAS}
N -280 -150 -150 -150 {lab=IBIAS}
N -150 -150 -150 -100 {lab=IBIAS}
N -150 -100 -20 -100 {lab=IBIAS}
N -280 -70 -280 0 {lab=NX}
N -280 0 -280 20 {lab=NX}
N -320 50 -320 0 {lab=NX}
N -320 0 -280 0 {lab=NX}
N -280 0 -200 0 {lab=NX}
N -200 0 -150 0 {lab=NX}
N -150 0 -150 50 {lab=NX}
N -150 50 -20 50 {lab=NX}
N 20 -70 20 -50 {lab=NY}
N 20 -50 20 20 {lab=NY}
N 20 -50 100 -50 {lab=NY}
N 20 -270 20 -250 {lab=PREF}
N 20 -250 20 -130 {lab=PREF}
N -20 -300 -20 -250 {lab=PREF}
N -20 -250 20 -250 {lab=PREF}
N 20 -250 100 -250 {lab=PREF}
N 100 -250 280 -250 {lab=PREF}
N 280 -250 480 -250 {lab=PREF}
N 480 -250 680 -250 {lab=PREF}
N 280 -300 280 -250 {lab=PREF}
N 480 -300 480 -250 {lab=PREF}
N 680 -300 680 -250 {lab=PREF}
N 320 -270 320 -130 {lab=IB_OTA1}
N 520 -270 520 -130 {lab=IB_OTA2}
N 720 -270 720 -130 {lab=IB_CMP}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MNCIN l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -100 0 1 {name=l1 lab=VSSA}
T {input cascode, self-biased from IBIAS} -470 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=MNIN l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 50 0 1 {name=l2 lab=VSSA}
T {five fingers against one, so the PMOS diode runs at 1 uA} -470 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNCREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VSSA}
T {cascode holds NY at NX, else the 1 uA leg runs 5 to 19 % high} 40 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNREF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPREF l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=VDDA}
T {L 4u for output resistance and matching} -180 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPOTA1 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -300 0 1 {name=l6 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPOTA2 l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 1 {name=l7 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPCMP l=4u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -300 0 1 {name=l8 lab=VDDA}
T {5 uA each, outputs at 0.25 to 0.6 V leave 0.45 V for the PMOS} 340 -200 0 0 0.15 0.15 {}
C {capa.sym} -200 30 0 0 {name=CwNX m=1 value=2f}
C {capa.sym} 100 -20 0 0 {name=CwNY m=1 value=2f}
C {capa.sym} 100 -220 0 0 {name=CwPREF m=1 value=2f}
C {lab_pin.sym} 100 -190 0 0 {name=l9 lab=VSSA}
T {wire loads, estimated} 120 -170 0 0 0.15 0.15 {}
C {lab_wire.sym} -170 0 0 0 {name=l10 lab=NX}
C {lab_wire.sym} 60 -50 0 0 {name=l11 lab=NY}
C {lab_wire.sym} 60 -250 0 0 {name=l12 lab=PREF}
