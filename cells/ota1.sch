v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ota1: two-stage Miller OTA, NMOS input at VCMI = 0.85 V, loads biased on their own, first-stage and output common mode held by the switched-capacitor CMFB through the loads} -700 -640 0 0 0.4 0.4 {}
C {iopin.sym} -900 -520 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -900 -490 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -900 -460 0 0 {name=p3 lab=INP}
C {ipin.sym} -900 -430 0 0 {name=p4 lab=INN}
C {opin.sym} -900 -400 0 0 {name=p5 lab=OUTP}
C {opin.sym} -900 -370 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -900 -340 0 0 {name=p7 lab=VCM}
C {ipin.sym} -900 -310 0 0 {name=p8 lab=IBN}
C {iopin.sym} -900 -280 0 0 {name=p9 lab=CMS}
C {ipin.sym} -900 -250 0 0 {name=p10 lab=CMG}
C {ipin.sym} -900 -220 0 0 {name=p11 lab=P1}
C {ipin.sym} -900 -190 0 0 {name=p12 lab=P1B}
C {ipin.sym} -900 -160 0 0 {name=p13 lab=P2}
C {ipin.sym} -900 -130 0 0 {name=p14 lab=P2B}
T {bias} -620 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 0 {name=MB l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 100 -580 40 {lab=IBN}
N -580 40 -540 40 {lab=IBN}
N -540 40 -540 70 {lab=IBN}
N -540 -20 -540 40 {lab=IBN}
C {lab_pin.sym} -540 -20 0 0 {name=l1001 lab=IBN}
N -540 130 -540 200 {lab=VSSA}
C {lab_pin.sym} -540 200 0 0 {name=l1002 lab=VSSA}
C {lab_pin.sym} -540 100 0 1 {name=l1003 lab=VSSA}
T {IBN diode, 5 uA,
L 2u as in every
NMOS mirror} -700 150 0 0 0.2 0.2 {}
T {load bias and common-mode control} -440 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MBP l=7u w=24.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MNB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 -400 -380 -330 {lab=VDDA}
N -380 -400 -220 -400 {lab=VDDA}
C {lab_pin.sym} -380 -400 0 0 {name=l1004 lab=VDDA}
C {lab_pin.sym} -380 -300 0 1 {name=l1005 lab=VDDA}
N -420 -300 -420 -240 {lab=VBP}
N -420 -240 -380 -240 {lab=VBP}
N -380 -270 -380 -240 {lab=VBP}
N -380 -240 -380 -100 {lab=VBP}
N -380 -100 -380 30 {lab=VBP}
C {lab_pin.sym} -380 -100 0 1 {name=l1006 lab=VBP}
C {lab_pin.sym} -420 60 0 0 {name=l1007 lab=IBN}
C {lab_pin.sym} -380 60 0 1 {name=l1008 lab=VSSA}
N -380 90 -380 200 {lab=VSSA}
N -380 200 -220 200 {lab=VSSA}
C {lab_pin.sym} -380 200 0 0 {name=l1009 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -300 0 0 {name=MDP l=2.5u w=17.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 60 0 0 {name=MC l=2u w=8.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 -400 -220 -330 {lab=VDDA}
C {lab_pin.sym} -220 -300 0 1 {name=l1010 lab=VDDA}
N -260 -300 -260 -240 {lab=PG}
N -260 -240 -220 -240 {lab=PG}
N -220 -270 -220 -240 {lab=PG}
N -220 -240 -220 -100 {lab=PG}
N -220 -100 -220 30 {lab=PG}
C {lab_pin.sym} -220 -100 0 1 {name=l1011 lab=PG}
C {lab_pin.sym} -260 60 0 0 {name=l1012 lab=CMG}
C {lab_pin.sym} -220 60 0 1 {name=l1013 lab=VSSA}
N -220 90 -220 200 {lab=VSSA}
T {MBP 24.5/7: VBP diode at the
density of M3B and M4B, about 3 uA} -660 -380 0 0 0.2 0.2 {}
T {MNB 5/2: half the IBN
diode, sets the fixed
part of the loads} -660 0 0 0 0.2 0.2 {}
T {MDP 17.6/2.5: PG diode at twice the
M3A current, short L keeps the PG
pole near 2.5 MHz} -300 160 0 0 0.2 0.2 {}
T {MC 8.7/2: the CMFB enters here.
CMG sets the PG current,
about 5 uA at CMG = VBN} -300 230 0 0 0.2 0.2 {}
T {first stage} -20 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3B l=7u w=73.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=M3A l=7u w=24.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 1 {name=M4A l=7u w=24.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 1 {name=M4B l=7u w=73.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 160 -400 {lab=VDDA}
N 160 -400 340 -400 {lab=VDDA}
N 340 -400 480 -400 {lab=VDDA}
N 480 -400 580 -400 {lab=VDDA}
N 20 -400 20 -330 {lab=VDDA}
N 160 -400 160 -330 {lab=VDDA}
N 340 -400 340 -330 {lab=VDDA}
N 480 -400 480 -330 {lab=VDDA}
C {lab_pin.sym} 20 -400 0 0 {name=l1014 lab=VDDA}
C {lab_pin.sym} 20 -300 0 1 {name=l1015 lab=VDDA}
C {lab_pin.sym} 160 -300 0 1 {name=l1016 lab=VDDA}
C {lab_pin.sym} 340 -300 0 0 {name=l1017 lab=VDDA}
C {lab_pin.sym} 480 -300 0 0 {name=l1018 lab=VDDA}
N 120 -300 120 -350 {lab=PG}
N 120 -350 250 -350 {lab=PG}
N 250 -350 380 -350 {lab=PG}
N 380 -350 380 -300 {lab=PG}
C {lab_pin.sym} 250 -350 3 1 {name=l1019 lab=PG}
C {lab_pin.sym} -20 -300 0 0 {name=l1020 lab=VBP}
C {lab_pin.sym} 520 -300 0 1 {name=l1021 lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -120 0 0 {name=M1 l=10u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 1 {name=M2 l=10u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -270 20 -230 {lab=FP}
N 160 -270 160 -230 {lab=FP}
N 20 -230 100 -230 {lab=FP}
N 100 -230 160 -230 {lab=FP}
N 100 -230 100 -150 {lab=FP}
C {lab_pin.sym} 20 -230 0 0 {name=l1022 lab=FP}
N 340 -270 340 -230 {lab=FN}
N 480 -270 480 -230 {lab=FN}
N 340 -230 400 -230 {lab=FN}
N 400 -230 480 -230 {lab=FN}
N 400 -230 400 -150 {lab=FN}
C {lab_pin.sym} 480 -230 0 1 {name=l1023 lab=FN}
C {lab_pin.sym} 60 -120 0 0 {name=l1024 lab=INP}
C {lab_pin.sym} 440 -120 0 1 {name=l1025 lab=INN}
C {lab_pin.sym} 100 -120 0 1 {name=l1026 lab=VSSA}
C {lab_pin.sym} 400 -120 0 0 {name=l1027 lab=VSSA}
N 100 -90 100 0 {lab=TAIL}
N 400 -90 400 0 {lab=TAIL}
N 20 0 100 0 {lab=TAIL}
N 100 0 160 0 {lab=TAIL}
N 160 0 280 0 {lab=TAIL}
N 280 0 400 0 {lab=TAIL}
C {lab_pin.sym} 280 0 3 1 {name=l1028 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MT1 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 0 20 40 {lab=TAIL}
C {lab_pin.sym} -20 70 0 0 {name=l1029 lab=IBN}
C {lab_pin.sym} 20 70 0 1 {name=l1030 lab=VSSA}
N 20 100 20 200 {lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 70 0 0 {name=MT2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 0 160 40 {lab=TAIL}
C {lab_pin.sym} 120 70 0 0 {name=l1031 lab=IBN}
C {lab_pin.sym} 160 70 0 1 {name=l1032 lab=VSSA}
N 160 100 160 200 {lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 70 0 0 {name=MT3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 0 280 40 {lab=TAIL}
C {lab_pin.sym} 240 70 0 0 {name=l1033 lab=IBN}
C {lab_pin.sym} 280 70 0 1 {name=l1034 lab=VSSA}
N 280 100 280 200 {lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 70 0 0 {name=MT4 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 0 400 40 {lab=TAIL}
C {lab_pin.sym} 360 70 0 0 {name=l1035 lab=IBN}
C {lab_pin.sym} 400 70 0 1 {name=l1036 lab=VSSA}
N 400 100 400 200 {lab=VSSA}
N 20 200 160 200 {lab=VSSA}
N 160 200 280 200 {lab=VSSA}
N 280 200 400 200 {lab=VSSA}
C {lab_pin.sym} 20 200 0 0 {name=l1037 lab=VSSA}
T {M3B, M4B 73.5/7: fixed three quarters
of the load from VBP, W/L 10.5 keeps vdss
under Vsg5 at ff, 85 C, 1.08 V,
685 um2 with M3A for flicker} -20 -540 0 0 0.2 0.2 {}
T {M3A, M4A 24.5/7: the common-mode
quarter from PG, same density} 200 -480 0 0 0.2 0.2 {}
T {M1, M2 45/10: gm/Id 11 to 16,
450 um2 for flicker, Vds 90 mV
over vdss at slow, 0.85 V} -170 -190 0 0 0.2 0.2 {}
T {MT1..MT4 10/2: tail four times
the IBN diode, about 23 uA} 440 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MX1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MX2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -400 660 -400 {lab=VDDA}
N 660 -400 800 -400 {lab=VDDA}
N 660 -400 660 -330 {lab=VDDA}
N 800 -400 800 -330 {lab=VDDA}
C {lab_pin.sym} 660 -300 0 1 {name=l1038 lab=VDDA}
C {lab_pin.sym} 800 -300 0 1 {name=l1039 lab=VDDA}
C {lab_pin.sym} 620 -300 0 0 {name=l1040 lab=FN}
C {lab_pin.sym} 660 -270 0 1 {name=l1041 lab=FP}
C {lab_pin.sym} 760 -300 0 0 {name=l1042 lab=FP}
C {lab_pin.sym} 800 -270 0 1 {name=l1043 lab=FN}
T {MX1, MX2 1/0.5: cross-coupled at the
M5 density, cancel 35 to 60 % of the
first-stage conductance (+5 dB)} 580 -220 0 0 0.2 0.2 {}
T {output stage} 880 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M5 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 1 {name=M6 l=0.5u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -230 920 -290 {lab=VDDA}
C {lab_pin.sym} 920 -290 0 0 {name=l1044 lab=VDDA}
C {lab_pin.sym} 920 -200 0 1 {name=l1045 lab=VDDA}
C {lab_pin.sym} 880 -200 0 0 {name=l1046 lab=FP}
N 1280 -230 1280 -290 {lab=VDDA}
C {lab_pin.sym} 1280 -290 0 1 {name=l1047 lab=VDDA}
C {lab_pin.sym} 1280 -200 0 0 {name=l1048 lab=VDDA}
C {lab_pin.sym} 1320 -200 0 1 {name=l1049 lab=FN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M7 l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 1 {name=M8 l=2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l1050 lab=IBN}
C {lab_pin.sym} 920 100 0 1 {name=l1051 lab=VSSA}
N 920 130 920 200 {lab=VSSA}
C {lab_pin.sym} 920 200 0 0 {name=l1052 lab=VSSA}
C {lab_pin.sym} 1320 100 0 1 {name=l1053 lab=IBN}
C {lab_pin.sym} 1280 100 0 0 {name=l1054 lab=VSSA}
N 1280 130 1280 200 {lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l1055 lab=VSSA}
N 920 -170 920 40 {lab=OUTP}
N 920 40 920 70 {lab=OUTP}
N 920 40 1000 40 {lab=OUTP}
C {lab_pin.sym} 1000 40 0 1 {name=l1056 lab=OUTP}
N 1280 -170 1280 40 {lab=OUTN}
N 1280 40 1280 70 {lab=OUTN}
N 1200 40 1280 40 {lab=OUTN}
C {lab_pin.sym} 1200 40 0 0 {name=l1057 lab=OUTN}
T {M5, M6 300/0.5: weak inversion, Vsg
about 0.32 V at slow keeps FP high
enough for the pair; gm5 for the
second pole at fast} 940 -400 0 0 0.2 0.2 {}
T {M7, M8 30/2: three times the
IBN diode, about 18 uA a side} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -80 0 0 {name=MZ1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -80 0 1 {name=MZ2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -110 0 1 {name=l1058 lab=FP}
C {lab_pin.sym} 760 -80 0 1 {name=l1059 lab=FP}
C {lab_pin.sym} 720 -80 0 0 {name=l1060 lab=ZG}
C {sg13g2_pr/cap_cmim.sym} 760 10 0 0 {name=CC1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
N 760 -50 760 -35 {lab=ZP}
N 760 -35 760 -20 {lab=ZP}
C {lab_pin.sym} 760 -35 0 0 {name=l1061 lab=ZP}
C {lab_pin.sym} 760 40 0 0 {name=l1062 lab=OUTP}
C {lab_pin.sym} 1440 -110 0 0 {name=l1063 lab=FN}
C {lab_pin.sym} 1440 -80 0 0 {name=l1064 lab=FN}
C {lab_pin.sym} 1480 -80 0 1 {name=l1065 lab=ZG}
C {sg13g2_pr/cap_cmim.sym} 1440 10 0 0 {name=CC2 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
N 1440 -50 1440 -35 {lab=ZN}
N 1440 -35 1440 -20 {lab=ZN}
C {lab_pin.sym} 1440 -35 0 1 {name=l1066 lab=ZN}
C {lab_pin.sym} 1440 40 0 1 {name=l1067 lab=OUTN}
T {CC1, CC2 44 x 44: Cc 2.9 pF,
phase margin and the
sampled thermal noise; bottom
plate on the output} 560 60 0 0 0.2 0.2 {}
T {MZ1, MZ2 40/0.5 triode: Rz near
1/gm5, Vsg from the ZG chain} 1420 -190 0 0 0.2 0.2 {}
T {nulling-resistor bias} 1660 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MZA l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1720 -230 1720 -290 {lab=VDDA}
C {lab_pin.sym} 1720 -290 0 0 {name=l1068 lab=VDDA}
C {lab_pin.sym} 1720 -200 0 1 {name=l1069 lab=VDDA}
N 1680 -200 1680 -150 {lab=ZA}
N 1680 -150 1720 -150 {lab=ZA}
N 1720 -170 1720 -150 {lab=ZA}
N 1720 -150 1720 -120 {lab=ZA}
C {lab_pin.sym} 1720 -150 0 1 {name=l1070 lab=ZA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -90 0 0 {name=MZD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l1071 lab=ZA}
N 1680 -90 1680 -40 {lab=ZG}
N 1680 -40 1720 -40 {lab=ZG}
N 1720 -60 1720 -40 {lab=ZG}
N 1720 -40 1720 70 {lab=ZG}
C {lab_pin.sym} 1720 -40 0 1 {name=l1072 lab=ZG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MZB l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l1073 lab=IBN}
C {lab_pin.sym} 1720 100 0 1 {name=l1074 lab=VSSA}
N 1720 130 1720 200 {lab=VSSA}
C {lab_pin.sym} 1720 200 0 0 {name=l1075 lab=VSSA}
T {MZA 30/0.5: M5 current density,
so ZA sits at the FP level} 1780 -230 0 0 0.2 0.2 {}
T {MZD 4/1: diode in its own well,
its Vsg is the Vsg of MZ1, MZ2} 1780 -110 0 0 0.2 0.2 {}
T {MZB 3.5/2: 1.4 to 1.9 uA; ZG near 0.2 V
at slow_cold leaves it 90 mV in saturation} 1780 90 0 0 0.2 0.2 {}
T {switched-capacitor common-mode feedback} 700 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 400 0 0 {name=CS1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 400 0 0 {name=CS2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 370 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 880 370 0 1 {name=l75 lab=OUTN}
N 760 430 760 460 {lab=CMS}
N 760 460 880 460 {lab=CMS}
N 880 430 880 460 {lab=CMS}
C {lab_pin.sym} 820 460 3 0 {name=l76 lab=CMS}
T {sense, 0.1 pF a side; bottom
plate on CMS, which is tied to CMG
outside, so it adds to CCM} 720 490 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CCM model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l1076 lab=CMG}
C {lab_pin.sym} 1500 430 0 1 {name=l1077 lab=VSSA}
T {CCM 17 x 17: 0.45 pF on CMG sets the
common-mode crossover (0.4 to 0.6 MHz),
with 10 dB or more of loop gain at 1 kHz;
bottom plate on VSSA} 1620 380 0 0 0.2 0.2 {}
