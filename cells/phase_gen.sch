v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -340 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -300 0 0 {name=p6 lab=P2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=P2B}
C {opin.sym} -400 -260 0 0 {name=p8 lab=P1D}
C {opin.sym} -400 -240 0 0 {name=p9 lab=P1DB}
C {opin.sym} -400 -220 0 0 {name=p10 lab=P2D}
C {opin.sym} -400 -200 0 0 {name=p11 lab=P2DB}
T {Non-overlapping phases with delayed bottom-plate phases} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xclk1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 40 -300 0 1 {name=l13 lab=CLKB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 -300 0 0 {name=xclk2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 110 -300 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 190 -300 0 1 {name=l15 lab=CLKD}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 0 0 0 {name=xnor1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l16 lab=CLKB}
C {lab_pin.sym} -60 20 0 0 {name=l17 lab=P2D}
C {lab_pin.sym} 60 0 0 1 {name=l18 lab=E1}
T {P1 opens only after P2D, the last phase of the other side, has fallen} -100 -80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 0 0 0 {name=xgap1_1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l19 lab=E1}
C {lab_pin.sym} 240 0 0 1 {name=l20 lab=GAP1_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 0 0 0 {name=xgap1_2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=GAP1_1}
C {lab_pin.sym} 360 0 0 1 {name=l22 lab=GAP1_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 440 0 0 0 {name=xgap1_3 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 400 0 0 0 {name=l23 lab=GAP1_2}
C {lab_pin.sym} 480 0 0 1 {name=l24 lab=GAP1_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 560 0 0 0 {name=xgap1_4 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 520 0 0 0 {name=l25 lab=GAP1_3}
C {lab_pin.sym} 600 0 0 1 {name=l26 lab=GAP1_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 680 0 0 0 {name=xgap1_5 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 640 0 0 0 {name=l27 lab=GAP1_4}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=GAP1_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 0 0 0 {name=xgap1_6 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 760 0 0 0 {name=l29 lab=GAP1_5}
C {lab_pin.sym} 840 0 0 1 {name=l30 lab=GAP1_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 920 0 0 0 {name=xgap1_7 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=GAP1_6}
C {lab_pin.sym} 960 0 0 1 {name=l32 lab=GAP1_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 0 0 0 {name=xgap1_8 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1000 0 0 0 {name=l33 lab=GAP1_7}
C {lab_pin.sym} 1080 0 0 1 {name=l34 lab=GAP1_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1160 0 0 0 {name=xgap1_9 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1120 0 0 0 {name=l35 lab=GAP1_8}
C {lab_pin.sym} 1200 0 0 1 {name=l36 lab=G1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1280 0 0 0 {name=xpre1a VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1240 0 0 0 {name=l37 lab=G1}
C {lab_pin.sym} 1320 0 0 1 {name=l38 lab=G1B}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 0 0 0 {name=xpre1b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1360 0 0 0 {name=l39 lab=G1B}
C {lab_pin.sym} 1440 0 0 1 {name=l40 lab=G1C}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1520 -60 0 0 {name=xdrv1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 -60 0 0 {name=l41 lab=G1B}
C {lab_pin.sym} 1560 -60 0 1 {name=l42 lab=P1}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1520 60 0 0 {name=xdrv1b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 60 0 0 {name=l43 lab=G1C}
C {lab_pin.sym} 1560 60 0 1 {name=l44 lab=P1B}
T {inv_8 for about 0.45 pF of top-plate and CMFB gates} 1240 -140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 250 0 0 {name=xlag1_1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 160 250 0 0 {name=l45 lab=G1}
C {lab_pin.sym} 240 250 0 1 {name=l46 lab=LAG1_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 250 0 0 {name=xlag1_2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 280 250 0 0 {name=l47 lab=LAG1_1}
C {lab_pin.sym} 360 250 0 1 {name=l48 lab=LAG1_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 440 250 0 0 {name=xlag1_3 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 400 250 0 0 {name=l49 lab=LAG1_2}
C {lab_pin.sym} 480 250 0 1 {name=l50 lab=LAG1_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 560 250 0 0 {name=xlag1_4 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 520 250 0 0 {name=l51 lab=LAG1_3}
C {lab_pin.sym} 600 250 0 1 {name=l52 lab=LAG1_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 680 250 0 0 {name=xlag1_5 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 640 250 0 0 {name=l53 lab=LAG1_4}
C {lab_pin.sym} 720 250 0 1 {name=l54 lab=LAG1_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 250 0 0 {name=xlag1_6 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 760 250 0 0 {name=l55 lab=LAG1_5}
C {lab_pin.sym} 840 250 0 1 {name=l56 lab=LAG1_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 920 250 0 0 {name=xlag1_7 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 880 250 0 0 {name=l57 lab=LAG1_6}
C {lab_pin.sym} 960 250 0 1 {name=l58 lab=LAG1_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 250 0 0 {name=xlag1_8 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1000 250 0 0 {name=l59 lab=LAG1_7}
C {lab_pin.sym} 1080 250 0 1 {name=l60 lab=LAG1_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1160 250 0 0 {name=xlag1_9 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1120 250 0 0 {name=l61 lab=LAG1_8}
C {lab_pin.sym} 1200 250 0 1 {name=l62 lab=LAG1_9}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1280 250 0 0 {name=xlag1_10 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1240 250 0 0 {name=l63 lab=LAG1_9}
C {lab_pin.sym} 1320 250 0 1 {name=l64 lab=H1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 250 0 0 {name=xdel1a VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1360 250 0 0 {name=l65 lab=H1}
C {lab_pin.sym} 1440 250 0 1 {name=l66 lab=H1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1520 250 0 0 {name=xdel1b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 250 0 0 {name=l67 lab=H1B}
C {lab_pin.sym} 1560 250 0 1 {name=l68 lab=H1C}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 190 0 0 {name=xdrvd1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1600 190 0 0 {name=l69 lab=H1B}
C {lab_pin.sym} 1680 190 0 1 {name=l70 lab=P1D}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 310 0 0 {name=xdrvd1b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1600 310 0 0 {name=l71 lab=H1C}
C {lab_pin.sym} 1680 310 0 1 {name=l72 lab=P1DB}
T {P1D falls eight sd3 and two sd1 delay gates after P1, 2.2 ns at ff 1.32 V -20 C
and 4.5 ns at ss 1.08 V 85 C. The window of 2 to 5 ns leaves little room, so keep the count} -100 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 600 0 0 {name=xnor2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l73 lab=CLKD}
C {lab_pin.sym} -60 620 0 0 {name=l74 lab=P1D}
C {lab_pin.sym} 60 600 0 1 {name=l75 lab=E2}
T {P2 opens only after P1D, the last phase of the other side, has fallen} -100 520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 600 0 0 {name=xgap2_1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 160 600 0 0 {name=l76 lab=E2}
C {lab_pin.sym} 240 600 0 1 {name=l77 lab=GAP2_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 600 0 0 {name=xgap2_2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=GAP2_1}
C {lab_pin.sym} 360 600 0 1 {name=l79 lab=GAP2_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 440 600 0 0 {name=xgap2_3 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 400 600 0 0 {name=l80 lab=GAP2_2}
C {lab_pin.sym} 480 600 0 1 {name=l81 lab=GAP2_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 560 600 0 0 {name=xgap2_4 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 520 600 0 0 {name=l82 lab=GAP2_3}
C {lab_pin.sym} 600 600 0 1 {name=l83 lab=GAP2_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 680 600 0 0 {name=xgap2_5 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 640 600 0 0 {name=l84 lab=GAP2_4}
C {lab_pin.sym} 720 600 0 1 {name=l85 lab=GAP2_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 600 0 0 {name=xgap2_6 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 760 600 0 0 {name=l86 lab=GAP2_5}
C {lab_pin.sym} 840 600 0 1 {name=l87 lab=GAP2_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 920 600 0 0 {name=xgap2_7 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=GAP2_6}
C {lab_pin.sym} 960 600 0 1 {name=l89 lab=GAP2_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 600 0 0 {name=xgap2_8 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1000 600 0 0 {name=l90 lab=GAP2_7}
C {lab_pin.sym} 1080 600 0 1 {name=l91 lab=GAP2_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1160 600 0 0 {name=xgap2_9 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1120 600 0 0 {name=l92 lab=GAP2_8}
C {lab_pin.sym} 1200 600 0 1 {name=l93 lab=G2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1280 600 0 0 {name=xpre2a VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1240 600 0 0 {name=l94 lab=G2}
C {lab_pin.sym} 1320 600 0 1 {name=l95 lab=G2B}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 600 0 0 {name=xpre2b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1360 600 0 0 {name=l96 lab=G2B}
C {lab_pin.sym} 1440 600 0 1 {name=l97 lab=G2C}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1520 540 0 0 {name=xdrv2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 540 0 0 {name=l98 lab=G2B}
C {lab_pin.sym} 1560 540 0 1 {name=l99 lab=P2}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1520 660 0 0 {name=xdrv2b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 660 0 0 {name=l100 lab=G2C}
C {lab_pin.sym} 1560 660 0 1 {name=l101 lab=P2B}
T {inv_8 for about 0.45 pF of top-plate and CMFB gates} 1240 460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 850 0 0 {name=xlag2_1 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 160 850 0 0 {name=l102 lab=G2}
C {lab_pin.sym} 240 850 0 1 {name=l103 lab=LAG2_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 850 0 0 {name=xlag2_2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 280 850 0 0 {name=l104 lab=LAG2_1}
C {lab_pin.sym} 360 850 0 1 {name=l105 lab=LAG2_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 440 850 0 0 {name=xlag2_3 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 400 850 0 0 {name=l106 lab=LAG2_2}
C {lab_pin.sym} 480 850 0 1 {name=l107 lab=LAG2_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 560 850 0 0 {name=xlag2_4 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 520 850 0 0 {name=l108 lab=LAG2_3}
C {lab_pin.sym} 600 850 0 1 {name=l109 lab=LAG2_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 680 850 0 0 {name=xlag2_5 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 640 850 0 0 {name=l110 lab=LAG2_4}
C {lab_pin.sym} 720 850 0 1 {name=l111 lab=LAG2_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 800 850 0 0 {name=xlag2_6 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 760 850 0 0 {name=l112 lab=LAG2_5}
C {lab_pin.sym} 840 850 0 1 {name=l113 lab=LAG2_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 920 850 0 0 {name=xlag2_7 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 880 850 0 0 {name=l114 lab=LAG2_6}
C {lab_pin.sym} 960 850 0 1 {name=l115 lab=LAG2_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1040 850 0 0 {name=xlag2_8 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1000 850 0 0 {name=l116 lab=LAG2_7}
C {lab_pin.sym} 1080 850 0 1 {name=l117 lab=LAG2_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1160 850 0 0 {name=xlag2_9 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1120 850 0 0 {name=l118 lab=LAG2_8}
C {lab_pin.sym} 1200 850 0 1 {name=l119 lab=LAG2_9}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1280 850 0 0 {name=xlag2_10 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1240 850 0 0 {name=l120 lab=LAG2_9}
C {lab_pin.sym} 1320 850 0 1 {name=l121 lab=H2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 850 0 0 {name=xdel2a VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1360 850 0 0 {name=l122 lab=H2}
C {lab_pin.sym} 1440 850 0 1 {name=l123 lab=H2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1520 850 0 0 {name=xdel2b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1480 850 0 0 {name=l124 lab=H2B}
C {lab_pin.sym} 1560 850 0 1 {name=l125 lab=H2C}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 790 0 0 {name=xdrvd2 VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1600 790 0 0 {name=l126 lab=H2B}
C {lab_pin.sym} 1680 790 0 1 {name=l127 lab=P2D}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1640 910 0 0 {name=xdrvd2b VDD=VDDA VSS=VSSA prefix=sg13g2_ }
C {lab_pin.sym} 1600 910 0 0 {name=l128 lab=H2C}
C {lab_pin.sym} 1680 910 0 1 {name=l129 lab=P2DB}
T {P2D falls eight sd3 and two sd1 delay gates after P2, 2.2 ns at ff 1.32 V -20 C
and 4.5 ns at ss 1.08 V 85 C. The window of 2 to 5 ns leaves little room, so keep the count} -100 770 0 0 0.2 0.2 {}
