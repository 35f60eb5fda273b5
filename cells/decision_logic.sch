v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=P1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=P2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=P1D}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=P2D}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=HOLD}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=UNIT}
C {opin.sym} -600 -200 0 0 {name=p11 lab=BIT}
C {opin.sym} -600 -180 0 0 {name=p12 lab=DOUT}
C {opin.sym} -600 -160 0 0 {name=p13 lab=SIN}
C {opin.sym} -600 -140 0 0 {name=p14 lab=SINB}
C {opin.sym} -600 -120 0 0 {name=p15 lab=SCM}
C {opin.sym} -600 -100 0 0 {name=p16 lab=SCMB}
C {opin.sym} -600 -80 0 0 {name=p17 lab=DP}
C {opin.sym} -600 -60 0 0 {name=p18 lab=DPB}
C {opin.sym} -600 -40 0 0 {name=p19 lab=DN}
C {opin.sym} -600 -20 0 0 {name=p20 lab=DNB}
C {opin.sym} -600 0 0 0 {name=p21 lab=SIN0}
C {opin.sym} -600 20 0 0 {name=p22 lab=SIN0B}
C {opin.sym} -600 40 0 0 {name=p23 lab=SCM0}
C {opin.sym} -600 60 0 0 {name=p24 lab=SCM0B}
C {opin.sym} -600 80 0 0 {name=p25 lab=SP0}
C {opin.sym} -600 100 0 0 {name=p26 lab=SP0B}
C {opin.sym} -600 120 0 0 {name=p27 lab=SN0}
C {opin.sym} -600 140 0 0 {name=p28 lab=SN0B}
T {threshold inverters} 0 -540 0 0 0.2 0.2 {}
T {The trip point must stay above the level that both latch outputs reach together (0.30 to 0.39 V), or the SR latch sees set and reset at once.} 0 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MTP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l29 lab=SETB}
C {lab_pin.sym} -20 -450 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 20 -480 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 20 -450 0 1 {name=l32 lab=VDDA}
T {wide PMOS lifts the trip point} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l33 lab=SETB}
C {lab_pin.sym} -20 -350 0 0 {name=l34 lab=OUTP}
C {lab_pin.sym} 20 -320 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 -350 0 1 {name=l36 lab=VSSA}
T {narrow NMOS, short L has the higher Vt} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l37 lab=RSTB}
C {lab_pin.sym} 280 -450 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 320 -480 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 320 -450 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l41 lab=RSTB}
C {lab_pin.sym} 280 -350 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 320 -320 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 320 -350 0 1 {name=l44 lab=VSSA}
T {SR latch and DOUT flip-flop} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -200 0 0 {name=XSR1 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -60 -220 0 0 {name=l45 lab=SETB}
C {lab_pin.sym} -60 -180 0 0 {name=l46 lab=BITB}
C {lab_pin.sym} 60 -200 0 1 {name=l47 lab=BIT}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -200 0 0 {name=XSR2 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 140 -220 0 0 {name=l48 lab=RSTB}
C {lab_pin.sym} 140 -180 0 0 {name=l49 lab=BIT}
C {lab_pin.sym} 260 -200 0 1 {name=l50 lab=BITB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -200 0 0 {name=XCK VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 360 -200 0 0 {name=l51 lab=P1}
C {lab_pin.sym} 440 -200 0 1 {name=l52 lab=P1N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 -200 0 0 {name=XFF VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 510 -220 0 0 {name=l53 lab=P1N}
C {lab_pin.sym} 510 -200 0 0 {name=l54 lab=BIT}
C {lab_pin.sym} 510 -180 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 690 -220 0 1 {name=l56 lab=DQ}
C {lab_pin.sym} 690 -200 0 1 {name=l57 lab=DQN}
T {DOUT taken as P1 falls} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 800 -200 0 0 {name=XDOUT VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 760 -200 0 0 {name=l58 lab=DQ}
C {lab_pin.sym} 840 -200 0 1 {name=l59 lab=DOUT}
T {drives 1 pF off the block} 860 -220 0 0 0.2 0.2 {}
T {test inputs, transparent in P2 only} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 0 0 0 0 {name=XLH VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -90 20 0 0 {name=l60 lab=HOLD}
C {lab_pin.sym} -90 -20 0 0 {name=l61 lab=P2}
C {lab_pin.sym} 90 -20 0 1 {name=l62 lab=HOLDL}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 250 0 0 0 {name=XLU VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 160 20 0 0 {name=l63 lab=UNIT}
C {lab_pin.sym} 160 -20 0 0 {name=l64 lab=P2}
C {lab_pin.sym} 340 -20 0 1 {name=l65 lab=UNITL}
T {sample selects} 0 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 0 200 0 0 {name=XGSIN VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l66 lab=HOLDL}
C {lab_pin.sym} -60 220 0 0 {name=l67 lab=P1D}
C {lab_pin.sym} 60 200 0 1 {name=l68 lab=SINX}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 200 0 0 {name=XGSCM VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 140 180 0 0 {name=l69 lab=P1D}
C {lab_pin.sym} 140 220 0 0 {name=l70 lab=HOLDL}
C {lab_pin.sym} 260 200 0 1 {name=l71 lab=SCMX}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 200 0 0 {name=XGU VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 340 180 0 0 {name=l72 lab=HOLDL}
C {lab_pin.sym} 340 220 0 0 {name=l73 lab=UNITL}
C {lab_pin.sym} 460 200 0 1 {name=l74 lab=FREE0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 200 0 0 {name=XGSIN0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l75 lab=P1D}
C {lab_pin.sym} 540 220 0 0 {name=l76 lab=FREE0}
C {lab_pin.sym} 660 200 0 1 {name=l77 lab=SIN0X}
C {sg13g2_stdcells/sg13g2_nand3b_1.sym} 800 200 0 0 {name=XGSCM0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 740 160 0 0 {name=l78 lab=UNITL}
C {lab_pin.sym} 740 200 0 0 {name=l79 lab=P1D}
C {lab_pin.sym} 740 240 0 0 {name=l80 lab=HOLDL}
C {lab_pin.sym} 860 200 0 1 {name=l81 lab=SCM0X}
T {DAC selects} 0 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 400 0 0 {name=XGDP VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l82 lab=P2D}
C {lab_pin.sym} -60 420 0 0 {name=l83 lab=BIT}
C {lab_pin.sym} 60 400 0 1 {name=l84 lab=DPX}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 200 400 0 0 {name=XGDN VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 140 380 0 0 {name=l85 lab=P2D}
C {lab_pin.sym} 140 420 0 0 {name=l86 lab=BITB}
C {lab_pin.sym} 260 400 0 1 {name=l87 lab=DNX}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 400 0 0 {name=XGSPA VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 340 380 0 0 {name=l88 lab=P2D}
C {lab_pin.sym} 340 420 0 0 {name=l89 lab=BIT}
C {lab_pin.sym} 460 400 0 1 {name=l90 lab=SPA}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 400 0 0 {name=XGSPB VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l91 lab=P1D}
C {lab_pin.sym} 540 420 0 0 {name=l92 lab=UNITL}
C {lab_pin.sym} 660 400 0 1 {name=l93 lab=SPB}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 400 0 0 {name=XGSP0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 740 380 0 0 {name=l94 lab=SPA}
C {lab_pin.sym} 740 420 0 0 {name=l95 lab=SPB}
C {lab_pin.sym} 860 400 0 1 {name=l96 lab=SP0X}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 400 0 0 {name=XGSN0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 940 380 0 0 {name=l97 lab=P2D}
C {lab_pin.sym} 940 420 0 0 {name=l98 lab=BITB}
C {lab_pin.sym} 1060 400 0 1 {name=l99 lab=SN0X}
T {drivers} 0 520 0 0 0.2 0.2 {}
T {Loads at 30 fF a gate: 180 fF on SIN and SCM, 480 fF on DP and DN, 120 fF on the unit 0 selects.} 0 545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 600 0 0 {name=XDSIN VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l100 lab=SINX}
C {lab_pin.sym} 40 600 0 1 {name=l101 lab=SIN}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 700 0 0 {name=XDSINB VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} -40 700 0 0 {name=l102 lab=SINX}
C {lab_pin.sym} 40 700 0 1 {name=l103 lab=SINB}
C {capa.sym} 80 800 0 0 {name=CwSIN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 80 770 0 0 {name=l104 lab=SIN}
C {lab_pin.sym} 80 830 0 0 {name=l105 lab=VSSA}
C {capa.sym} 120 800 0 0 {name=CwSINB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 770 0 0 {name=l106 lab=SINB}
C {lab_pin.sym} 120 830 0 0 {name=l107 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 600 0 0 {name=XDSCM VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 160 600 0 0 {name=l108 lab=SCMX}
C {lab_pin.sym} 240 600 0 1 {name=l109 lab=SCM}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 200 700 0 0 {name=XDSCMB VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 160 700 0 0 {name=l110 lab=SCMX}
C {lab_pin.sym} 240 700 0 1 {name=l111 lab=SCMB}
C {capa.sym} 280 800 0 0 {name=CwSCM m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 770 0 0 {name=l112 lab=SCM}
C {lab_pin.sym} 280 830 0 0 {name=l113 lab=VSSA}
C {capa.sym} 320 800 0 0 {name=CwSCMB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 770 0 0 {name=l114 lab=SCMB}
C {lab_pin.sym} 320 830 0 0 {name=l115 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 400 600 0 0 {name=XDDP VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 360 600 0 0 {name=l116 lab=DPX}
C {lab_pin.sym} 440 600 0 1 {name=l117 lab=DP}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 400 700 0 0 {name=XDDPB VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 360 700 0 0 {name=l118 lab=DPX}
C {lab_pin.sym} 440 700 0 1 {name=l119 lab=DPB}
C {capa.sym} 480 800 0 0 {name=CwDP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 770 0 0 {name=l120 lab=DP}
C {lab_pin.sym} 480 830 0 0 {name=l121 lab=VSSA}
C {capa.sym} 520 800 0 0 {name=CwDPB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 770 0 0 {name=l122 lab=DPB}
C {lab_pin.sym} 520 830 0 0 {name=l123 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 600 600 0 0 {name=XDDN VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 560 600 0 0 {name=l124 lab=DNX}
C {lab_pin.sym} 640 600 0 1 {name=l125 lab=DN}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 600 700 0 0 {name=XDDNB VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 560 700 0 0 {name=l126 lab=DNX}
C {lab_pin.sym} 640 700 0 1 {name=l127 lab=DNB}
C {capa.sym} 680 800 0 0 {name=CwDN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 770 0 0 {name=l128 lab=DN}
C {lab_pin.sym} 680 830 0 0 {name=l129 lab=VSSA}
C {capa.sym} 720 800 0 0 {name=CwDNB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 770 0 0 {name=l130 lab=DNB}
C {lab_pin.sym} 720 830 0 0 {name=l131 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 600 0 0 {name=XDSIN0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 760 600 0 0 {name=l132 lab=SIN0X}
C {lab_pin.sym} 840 600 0 1 {name=l133 lab=SIN0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 800 700 0 0 {name=XDSIN0B VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 760 700 0 0 {name=l134 lab=SIN0X}
C {lab_pin.sym} 840 700 0 1 {name=l135 lab=SIN0B}
C {capa.sym} 880 800 0 0 {name=CwSIN0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 770 0 0 {name=l136 lab=SIN0}
C {lab_pin.sym} 880 830 0 0 {name=l137 lab=VSSA}
C {capa.sym} 920 800 0 0 {name=CwSIN0B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 770 0 0 {name=l138 lab=SIN0B}
C {lab_pin.sym} 920 830 0 0 {name=l139 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 600 0 0 {name=XDSCM0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 960 600 0 0 {name=l140 lab=SCM0X}
C {lab_pin.sym} 1040 600 0 1 {name=l141 lab=SCM0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1000 700 0 0 {name=XDSCM0B VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 960 700 0 0 {name=l142 lab=SCM0X}
C {lab_pin.sym} 1040 700 0 1 {name=l143 lab=SCM0B}
C {capa.sym} 1080 800 0 0 {name=CwSCM0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 770 0 0 {name=l144 lab=SCM0}
C {lab_pin.sym} 1080 830 0 0 {name=l145 lab=VSSA}
C {capa.sym} 1120 800 0 0 {name=CwSCM0B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 770 0 0 {name=l146 lab=SCM0B}
C {lab_pin.sym} 1120 830 0 0 {name=l147 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 600 0 0 {name=XDSP0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l148 lab=SP0X}
C {lab_pin.sym} 1240 600 0 1 {name=l149 lab=SP0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1200 700 0 0 {name=XDSP0B VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 1160 700 0 0 {name=l150 lab=SP0X}
C {lab_pin.sym} 1240 700 0 1 {name=l151 lab=SP0B}
C {capa.sym} 1280 800 0 0 {name=CwSP0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 770 0 0 {name=l152 lab=SP0}
C {lab_pin.sym} 1280 830 0 0 {name=l153 lab=VSSA}
C {capa.sym} 1320 800 0 0 {name=CwSP0B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1320 770 0 0 {name=l154 lab=SP0B}
C {lab_pin.sym} 1320 830 0 0 {name=l155 lab=VSSA}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 600 0 0 {name=XDSN0 VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 1360 600 0 0 {name=l156 lab=SN0X}
C {lab_pin.sym} 1440 600 0 1 {name=l157 lab=SN0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1400 700 0 0 {name=XDSN0B VDD=VDDA VSS=VSSA prefix=sg13g2_}
C {lab_pin.sym} 1360 700 0 0 {name=l158 lab=SN0X}
C {lab_pin.sym} 1440 700 0 1 {name=l159 lab=SN0B}
C {capa.sym} 1480 800 0 0 {name=CwSN0 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 770 0 0 {name=l160 lab=SN0}
C {lab_pin.sym} 1480 830 0 0 {name=l161 lab=VSSA}
C {capa.sym} 1520 800 0 0 {name=CwSN0B m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1520 770 0 0 {name=l162 lab=SN0B}
C {lab_pin.sym} 1520 830 0 0 {name=l163 lab=VSSA}
