v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator: NMOS pair into PMOS mirrors, cross-coupled NMOS latch, reset to ground while RST is high} -560 -520 0 0 0.3 0.3 {}
C {iopin.sym} -560 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -560 400 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -560 40 0 0 {name=p3 lab=INP}
C {ipin.sym} -560 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} 520 300 0 0 {name=p5 lab=RST}
C {opin.sym} 880 80 0 0 {name=p6 lab=OUTP}
C {opin.sym} 880 40 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -560 150 0 0 {name=p8 lab=IBN}
N -560 -400 -180 -400 {lab=VDDA}
N -180 -400 20 -400 {lab=VDDA}
N 20 -400 260 -400 {lab=VDDA}
N 260 -400 460 -400 {lab=VDDA}
N -180 -400 -180 -330 {lab=VDDA}
N 20 -400 20 -330 {lab=VDDA}
N 260 -400 260 -330 {lab=VDDA}
N 460 -400 460 -330 {lab=VDDA}
N -560 400 -380 400 {lab=VSSA}
N -380 400 -80 400 {lab=VSSA}
N -80 400 260 400 {lab=VSSA}
N 260 400 460 400 {lab=VSSA}
N 460 400 640 400 {lab=VSSA}
N 640 400 780 400 {lab=VSSA}
N -380 250 -380 400 {lab=VSSA}
N -80 250 -80 400 {lab=VSSA}
N 260 250 260 400 {lab=VSSA}
N 460 250 460 400 {lab=VSSA}
N 640 250 640 400 {lab=VSSA}
N 780 250 780 400 {lab=VSSA}
N -560 150 -380 150 {lab=IBN}
N -380 150 -380 190 {lab=IBN}
N -380 150 -320 150 {lab=IBN}
N -320 150 -320 220 {lab=IBN}
N -340 220 -320 220 {lab=IBN}
N -320 220 -120 220 {lab=IBN}
N -560 40 -220 40 {lab=INP}
N -560 -40 100 -40 {lab=INN}
N 100 -40 100 40 {lab=INN}
N 60 40 100 40 {lab=INN}
N -180 70 -180 120 {lab=TAIL}
N 20 70 20 120 {lab=TAIL}
N -180 120 -80 120 {lab=TAIL}
N -80 120 20 120 {lab=TAIL}
N -80 120 -80 190 {lab=TAIL}
N -180 -270 -180 -220 {lab=DP}
N -220 -300 -220 -240 {lab=DP}
N -220 -240 -180 -240 {lab=DP}
N -180 -220 -180 10 {lab=DP}
N -180 -220 220 -220 {lab=DP}
N 220 -300 220 -220 {lab=DP}
N 20 -270 20 -180 {lab=DN}
N -20 -300 -20 -240 {lab=DN}
N -20 -240 20 -240 {lab=DN}
N 20 -180 20 10 {lab=DN}
N 20 -180 420 -180 {lab=DN}
N 420 -300 420 -180 {lab=DN}
N 260 -270 260 80 {lab=OUTP}
N 260 80 260 120 {lab=OUTP}
N 260 120 260 190 {lab=OUTP}
N 260 80 640 80 {lab=OUTP}
N 640 80 880 80 {lab=OUTP}
N 640 80 640 190 {lab=OUTP}
N 260 120 400 120 {lab=OUTP}
N 400 120 400 220 {lab=OUTP}
N 400 220 420 220 {lab=OUTP}
N 460 -270 460 40 {lab=OUTN}
N 460 40 460 140 {lab=OUTN}
N 460 140 460 190 {lab=OUTN}
N 460 40 780 40 {lab=OUTN}
N 780 40 880 40 {lab=OUTN}
N 780 40 780 190 {lab=OUTN}
N 320 140 460 140 {lab=OUTN}
N 320 140 320 220 {lab=OUTN}
N 300 220 320 220 {lab=OUTN}
N 520 300 580 300 {lab=RST}
N 580 300 720 300 {lab=RST}
N 580 220 580 300 {lab=RST}
N 580 220 600 220 {lab=RST}
N 720 220 720 300 {lab=RST}
N 720 220 740 220 {lab=RST}
N -180 -330 -180 -300 {lab=VDDA}
N 20 -330 20 -300 {lab=VDDA}
N 260 -330 260 -300 {lab=VDDA}
N 460 -330 460 -300 {lab=VDDA}
N -380 220 -380 250 {lab=VSSA}
N -80 220 -80 250 {lab=VSSA}
N 260 220 260 250 {lab=VSSA}
N 460 220 460 250 {lab=VSSA}
N 640 220 640 250 {lab=VSSA}
N 780 220 780 250 {lab=VSSA}
C {lab_pin.sym} -180 -100 0 1 {name=l1 lab=DP}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=DN}
C {lab_pin.sym} -80 150 0 1 {name=l3 lab=TAIL}
T {PMOS mirrors} -240 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPD1 l=1u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD2 l=1u w=2.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diodes, 5 x 0.5u, gm/I 12 /V} -150 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MPO1 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=MPO2 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 fingers against 5: 1.6 x 2.5 uA = 4 uA a latch side
L 1u keeps the mirror's offset small} 300 -370 0 0 0.15 0.15 {}
T {input pair and tail} -240 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=M1 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 40 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 40 0 1 {name=M2 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 0 {name=l9 lab=VSSA}
T {M1, M2 12/0.5, 4 fingers: weak inversion
for gm/I, 6 um2 a device for offset} -520 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 220 0 1 {name=MB l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MT l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB, MT 4/2: 1:1 for a 5 uA tail,
long L for matching} -300 260 0 0 0.15 0.15 {}
T {latch} 300 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 220 0 1 {name=ML1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=ML2 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2/0.5: about 14 fF a node with its load,
C/gm 0.2 ns at typical} 290 300 0 0 0.15 0.15 {}
T {reset} 600 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5/0.13: small to keep
the latch nodes light} 660 320 0 0 0.15 0.15 {}
