v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and reset control} -40 105 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=start}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=startb}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {startb for the reset sinks} 40 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l5 lab=startb}
C {lab_pin.sym} 320 200 0 0 {name=l6 lab=start}
C {lab_pin.sym} 360 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l8 lab=vss}
T {inverter delay lets the tails take over first} 380 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=Mdiode w=2.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l9 lab=vbt}
C {lab_pin.sym} 660 200 0 0 {name=l10 lab=vbt}
C {lab_pin.sym} 700 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l12 lab=vss}
T {50 uA reference of every tail and sink} 720 238 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 200 0 0 {name=Rshift w=0.5e-6 l=11.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l13 lab=idiv}
C {lab_pin.sym} 1020 230 0 1 {name=l14 lab=vbt}
T {6 kohm, clock gates 0.3 V above the tail gate} 1060 238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 200 0 0 {name=Cclk w=15e-6 l=15e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l15 lab=idiv}
C {lab_pin.sym} 1360 230 0 1 {name=l16 lab=vss}
T {holds the clock bias against feedthrough} 1400 238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=Ctail w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l17 lab=vbt}
C {lab_pin.sym} 1700 230 0 1 {name=l18 lab=vss}
T {1 pF, tail gates ride through release} 1740 238 0 0 0.2 0.2 {}
T {stage 1 clock coupling} -40 305 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cc1_p w=16e-6 l=16e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=ckp}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=g1p}
T {0.38 pF, 90% of the tank swing reaches the gates} 40 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 400 0 0 {name=Cc1_n w=16e-6 l=16e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l21 lab=ckn}
C {lab_pin.sym} 340 430 0 1 {name=l22 lab=g1n}
T {as Cc1_p} 380 438 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 400 0 0 {name=Rb1_p w=0.5e-6 l=19e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 680 370 0 1 {name=l23 lab=g1p}
C {lab_pin.sym} 680 430 0 1 {name=l24 lab=idiv}
T {10 kohm, corner far below 916 MHz} 720 438 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 400 0 0 {name=Rb1_n w=0.5e-6 l=19e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1020 370 0 1 {name=l25 lab=g1n}
C {lab_pin.sym} 1020 430 0 1 {name=l26 lab=idiv}
T {as Rb1_p} 1060 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 400 0 0 {name=Cw1_p C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 370 0 1 {name=l27 lab=g1p}
C {lab_pin.sym} 1360 430 0 1 {name=l28 lab=vss}
T {clock wiring} 1400 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=Cw1_n C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l29 lab=g1n}
C {lab_pin.sym} 1700 430 0 1 {name=l30 lab=vss}
T {clock wiring} 1740 438 0 0 0.2 0.2 {}
T {stage 1 master latch} -40 505 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rl1a_p w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 0 630 0 1 {name=l32 lab=a1p}
T {1.25 kohm, 0.5 V swing at 0.4 mA: the swing that clocks stage 2 at ss, 1.08 V, 85 C} 40 638 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 600 0 0 {name=Rl1a_n w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 340 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 340 630 0 1 {name=l34 lab=a1n}
T {as Rl1a_p} 380 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=Mt1a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l35 lab=a1n}
C {lab_pin.sym} 660 600 0 0 {name=l36 lab=b1n}
C {lab_pin.sym} 700 630 0 1 {name=l37 lab=t1a}
C {lab_pin.sym} 700 600 0 1 {name=l38 lab=vss}
T {tracking pair} 720 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 600 0 0 {name=Mt1a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l39 lab=a1p}
C {lab_pin.sym} 1000 600 0 0 {name=l40 lab=b1p}
C {lab_pin.sym} 1040 630 0 1 {name=l41 lab=t1a}
C {lab_pin.sym} 1040 600 0 1 {name=l42 lab=vss}
T {tracking pair} 1060 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 600 0 0 {name=Mh1a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l43 lab=a1n}
C {lab_pin.sym} 1340 600 0 0 {name=l44 lab=a1p}
C {lab_pin.sym} 1380 630 0 1 {name=l45 lab=h1a}
C {lab_pin.sym} 1380 600 0 1 {name=l46 lab=vss}
T {holding pair, loop gain about 2} 1400 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Mh1a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l47 lab=a1p}
C {lab_pin.sym} 1680 600 0 0 {name=l48 lab=a1n}
C {lab_pin.sym} 1720 630 0 1 {name=l49 lab=h1a}
C {lab_pin.sym} 1720 600 0 1 {name=l50 lab=vss}
T {holding pair} 1740 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mc1a_1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l51 lab=t1a}
C {lab_pin.sym} -20 800 0 0 {name=l52 lab=g1p}
C {lab_pin.sym} 20 830 0 1 {name=l53 lab=s1a}
C {lab_pin.sym} 20 800 0 1 {name=l54 lab=vss}
T {wide clock pair steers fully on 0.3 V} 40 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=Mc1a_2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l55 lab=h1a}
C {lab_pin.sym} 320 800 0 0 {name=l56 lab=g1n}
C {lab_pin.sym} 360 830 0 1 {name=l57 lab=s1a}
C {lab_pin.sym} 360 800 0 1 {name=l58 lab=vss}
T {clock pair} 380 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=Mf1a w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l59 lab=s1a}
C {lab_pin.sym} 660 800 0 0 {name=l60 lab=start}
C {lab_pin.sym} 700 830 0 1 {name=l61 lab=tl1a}
C {lab_pin.sym} 700 800 0 1 {name=l62 lab=vss}
T {footer, 20 mV at 0.4 mA} 720 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 800 0 0 {name=Mtl1a w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l63 lab=tl1a}
C {lab_pin.sym} 1000 800 0 0 {name=l64 lab=vbt}
C {lab_pin.sym} 1040 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1040 800 0 1 {name=l66 lab=vss}
T {8 x Mdiode, 0.4 mA} 1060 838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 800 0 0 {name=Cw1a_p C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l67 lab=a1p}
C {lab_pin.sym} 1360 830 0 1 {name=l68 lab=vss}
T {latch wiring} 1400 838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 800 0 0 {name=Cw1a_n C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l69 lab=a1n}
C {lab_pin.sym} 1700 830 0 1 {name=l70 lab=vss}
T {latch wiring} 1740 838 0 0 0.2 0.2 {}
T {stage 1 slave latch} -40 905 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rl1b_p w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 970 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 0 1030 0 1 {name=l72 lab=b1p}
T {as Rl1a_p} 40 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1000 0 0 {name=Rl1b_n w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 340 970 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 340 1030 0 1 {name=l74 lab=b1n}
T {as Rl1a_p} 380 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1000 0 0 {name=Mt1b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l75 lab=b1n}
C {lab_pin.sym} 660 1000 0 0 {name=l76 lab=a1p}
C {lab_pin.sym} 700 1030 0 1 {name=l77 lab=t1b}
C {lab_pin.sym} 700 1000 0 1 {name=l78 lab=vss}
T {tracking pair} 720 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=Mt1b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l79 lab=b1p}
C {lab_pin.sym} 1000 1000 0 0 {name=l80 lab=a1n}
C {lab_pin.sym} 1040 1030 0 1 {name=l81 lab=t1b}
C {lab_pin.sym} 1040 1000 0 1 {name=l82 lab=vss}
T {tracking pair} 1060 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 0 {name=Mh1b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 1 {name=l83 lab=b1n}
C {lab_pin.sym} 1340 1000 0 0 {name=l84 lab=b1p}
C {lab_pin.sym} 1380 1030 0 1 {name=l85 lab=h1b}
C {lab_pin.sym} 1380 1000 0 1 {name=l86 lab=vss}
T {holding pair} 1400 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=Mh1b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l87 lab=b1p}
C {lab_pin.sym} 1680 1000 0 0 {name=l88 lab=b1n}
C {lab_pin.sym} 1720 1030 0 1 {name=l89 lab=h1b}
C {lab_pin.sym} 1720 1000 0 1 {name=l90 lab=vss}
T {holding pair} 1740 1038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mc1b_1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=t1b}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=g1n}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=s1b}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=vss}
T {clock pair, opposite phase} 40 1238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1200 0 0 {name=Mc1b_2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l95 lab=h1b}
C {lab_pin.sym} 320 1200 0 0 {name=l96 lab=g1p}
C {lab_pin.sym} 360 1230 0 1 {name=l97 lab=s1b}
C {lab_pin.sym} 360 1200 0 1 {name=l98 lab=vss}
T {clock pair} 380 1238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1200 0 0 {name=Mf1b w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l99 lab=s1b}
C {lab_pin.sym} 660 1200 0 0 {name=l100 lab=start}
C {lab_pin.sym} 700 1230 0 1 {name=l101 lab=tl1b}
C {lab_pin.sym} 700 1200 0 1 {name=l102 lab=vss}
T {footer} 720 1238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1200 0 0 {name=Mtl1b w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l103 lab=tl1b}
C {lab_pin.sym} 1000 1200 0 0 {name=l104 lab=vbt}
C {lab_pin.sym} 1040 1230 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1040 1200 0 1 {name=l106 lab=vss}
T {0.4 mA} 1060 1238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1200 0 0 {name=Cw1b_p C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 1170 0 1 {name=l107 lab=b1p}
C {lab_pin.sym} 1360 1230 0 1 {name=l108 lab=vss}
T {latch wiring} 1400 1238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1200 0 0 {name=Cw1b_n C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l109 lab=b1n}
C {lab_pin.sym} 1700 1230 0 1 {name=l110 lab=vss}
T {latch wiring} 1740 1238 0 0 0.2 0.2 {}
T {stage 1 reset, master low and slave high} -40 1305 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Ms1a w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l111 lab=a1p}
C {lab_pin.sym} -20 1400 0 0 {name=l112 lab=startb}
C {lab_pin.sym} 20 1430 0 1 {name=l113 lab=k1a}
C {lab_pin.sym} 20 1400 0 1 {name=l114 lab=vss}
T {reset switch} 40 1438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1400 0 0 {name=Mk1a w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1370 0 1 {name=l115 lab=k1a}
C {lab_pin.sym} 320 1400 0 0 {name=l116 lab=vbt}
C {lab_pin.sym} 360 1430 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 360 1400 0 1 {name=l118 lab=vss}
T {sinks one latch current} 380 1438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1400 0 0 {name=Ms1b w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=l119 lab=b1p}
C {lab_pin.sym} 660 1400 0 0 {name=l120 lab=startb}
C {lab_pin.sym} 700 1430 0 1 {name=l121 lab=k1b}
C {lab_pin.sym} 700 1400 0 1 {name=l122 lab=vss}
T {reset switch, holds b1 equal to a1 so that a part phase at release moves only a1} 720 1438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=Mk1b w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l123 lab=k1b}
C {lab_pin.sym} 1000 1400 0 0 {name=l124 lab=vbt}
C {lab_pin.sym} 1040 1430 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1040 1400 0 1 {name=l126 lab=vss}
T {sinks one latch current} 1060 1438 0 0 0.2 0.2 {}
T {stage 2 clock coupling and reset offsets, from the tail bias so that they are off with the bias} -40 1505 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cc2_p w=13e-6 l=13e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l127 lab=b1n}
C {lab_pin.sym} 0 1630 0 1 {name=l128 lab=g2p}
T {0.25 pF, from b1n: the first b1 edge after release clocks the output} 40 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1600 0 0 {name=Cc2_n w=13e-6 l=13e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l129 lab=b1p}
C {lab_pin.sym} 340 1630 0 1 {name=l130 lab=g2n}
T {as Cc2_p} 380 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 1600 0 0 {name=Rb2_p w=0.5e-6 l=38e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 680 1570 0 1 {name=l131 lab=g2p}
C {lab_pin.sym} 680 1630 0 1 {name=l132 lab=idiv}
T {20 kohm, corner far below 458 MHz} 720 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1600 0 0 {name=Rb2_n w=0.5e-6 l=38e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1020 1570 0 1 {name=l133 lab=g2n}
C {lab_pin.sym} 1020 1630 0 1 {name=l134 lab=idiv}
T {as Rb2_p} 1060 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1600 0 0 {name=Mo2_ref w=0.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1570 0 1 {name=l135 lab=o2d}
C {lab_pin.sym} 1340 1600 0 0 {name=l136 lab=vbt}
C {lab_pin.sym} 1380 1630 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1380 1600 0 1 {name=l138 lab=vss}
T {a fifth of Mdiode, 10 uA} 1400 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=Mo2_d w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1680 1600 0 0 {name=l140 lab=o2d}
C {lab_pin.sym} 1720 1630 0 1 {name=l141 lab=o2d}
C {lab_pin.sym} 1720 1600 0 1 {name=l142 lab=vdd}
T {turns the offset current to a source} 1740 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1600 0 0 {name=Mo2_src w=1.7u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2020 1600 0 0 {name=l144 lab=o2d}
C {lab_pin.sym} 2060 1630 0 1 {name=l145 lab=o2s}
C {lab_pin.sym} 2060 1600 0 1 {name=l146 lab=vdd}
T {8.5 uA, lifts g2p 0.17 V over Rb2_p} 2080 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1600 0 0 {name=Mo2_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l147 lab=o2s}
C {lab_pin.sym} 2360 1600 0 0 {name=l148 lab=start}
C {lab_pin.sym} 2400 1630 0 1 {name=l149 lab=g2p}
C {lab_pin.sym} 2400 1600 0 1 {name=l150 lab=vdd}
T {on while start is low} 2420 1638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mo2_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l151 lab=g2n}
C {lab_pin.sym} -20 1800 0 0 {name=l152 lab=startb}
C {lab_pin.sym} 20 1830 0 1 {name=l153 lab=o2k}
C {lab_pin.sym} 20 1800 0 1 {name=l154 lab=vss}
T {on while start is low} 40 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1800 0 0 {name=Mo2_snk w=0.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1770 0 1 {name=l155 lab=o2k}
C {lab_pin.sym} 320 1800 0 0 {name=l156 lab=vbt}
C {lab_pin.sym} 360 1830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 360 1800 0 1 {name=l158 lab=vss}
T {10 uA, lowers g2n 0.2 V over Rb2_n} 380 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1800 0 0 {name=Cw2_p C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 680 1770 0 1 {name=l159 lab=g2p}
C {lab_pin.sym} 680 1830 0 1 {name=l160 lab=vss}
T {clock wiring} 720 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1800 0 0 {name=Cw2_n C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l161 lab=g2n}
C {lab_pin.sym} 1020 1830 0 1 {name=l162 lab=vss}
T {clock wiring} 1060 1838 0 0 0.2 0.2 {}
T {stage 2 master latch} -40 1905 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rl2a_p w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 1970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 0 2030 0 1 {name=l164 lab=a2p}
T {1.6 kohm, 0.3 V swing at 0.2 mA} 40 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2000 0 0 {name=Rl2a_n w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 340 1970 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 340 2030 0 1 {name=l166 lab=a2n}
T {as Rl2a_p} 380 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2000 0 0 {name=Mt2a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1970 0 1 {name=l167 lab=a2n}
C {lab_pin.sym} 660 2000 0 0 {name=l168 lab=outn}
C {lab_pin.sym} 700 2030 0 1 {name=l169 lab=t2a}
C {lab_pin.sym} 700 2000 0 1 {name=l170 lab=vss}
T {tracking pair} 720 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2000 0 0 {name=Mt2a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 1 {name=l171 lab=a2p}
C {lab_pin.sym} 1000 2000 0 0 {name=l172 lab=outp}
C {lab_pin.sym} 1040 2030 0 1 {name=l173 lab=t2a}
C {lab_pin.sym} 1040 2000 0 1 {name=l174 lab=vss}
T {tracking pair} 1060 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2000 0 0 {name=Mh2a_1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1970 0 1 {name=l175 lab=a2n}
C {lab_pin.sym} 1340 2000 0 0 {name=l176 lab=a2p}
C {lab_pin.sym} 1380 2030 0 1 {name=l177 lab=h2a}
C {lab_pin.sym} 1380 2000 0 1 {name=l178 lab=vss}
T {wide holding pair keeps gain above 1 on a weak clock} 1400 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2000 0 0 {name=Mh2a_2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 1 {name=l179 lab=a2p}
C {lab_pin.sym} 1680 2000 0 0 {name=l180 lab=a2n}
C {lab_pin.sym} 1720 2030 0 1 {name=l181 lab=h2a}
C {lab_pin.sym} 1720 2000 0 1 {name=l182 lab=vss}
T {holding pair} 1740 2038 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Mc2a_1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l183 lab=t2a}
C {lab_pin.sym} -20 2200 0 0 {name=l184 lab=g2p}
C {lab_pin.sym} 20 2230 0 1 {name=l185 lab=s2a}
C {lab_pin.sym} 20 2200 0 1 {name=l186 lab=vss}
T {clock pair, 20u: with stage 1's 0.5 V swing, steers the whole tail at ss, 85 C, 1.08 V (10u lost half periods there)} 40 2238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2200 0 0 {name=Mc2a_2 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2170 0 1 {name=l187 lab=h2a}
C {lab_pin.sym} 320 2200 0 0 {name=l188 lab=g2n}
C {lab_pin.sym} 360 2230 0 1 {name=l189 lab=s2a}
C {lab_pin.sym} 360 2200 0 1 {name=l190 lab=vss}
T {clock pair} 380 2238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2200 0 0 {name=Mf2a w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2170 0 1 {name=l191 lab=s2a}
C {lab_pin.sym} 660 2200 0 0 {name=l192 lab=start}
C {lab_pin.sym} 700 2230 0 1 {name=l193 lab=tl2a}
C {lab_pin.sym} 700 2200 0 1 {name=l194 lab=vss}
T {footer} 720 2238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2200 0 0 {name=Mtl2a w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2170 0 1 {name=l195 lab=tl2a}
C {lab_pin.sym} 1000 2200 0 0 {name=l196 lab=vbt}
C {lab_pin.sym} 1040 2230 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1040 2200 0 1 {name=l198 lab=vss}
T {4 x Mdiode, 0.2 mA} 1060 2238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2200 0 0 {name=Cw2a_p C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 2170 0 1 {name=l199 lab=a2p}
C {lab_pin.sym} 1360 2230 0 1 {name=l200 lab=vss}
T {latch wiring} 1400 2238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2200 0 0 {name=Cw2a_n C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l201 lab=a2n}
C {lab_pin.sym} 1700 2230 0 1 {name=l202 lab=vss}
T {latch wiring} 1740 2238 0 0 0.2 0.2 {}
T {stage 2 slave latch} -40 2305 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rl2b_p w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 2370 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 0 2430 0 1 {name=l204 lab=outp}
T {as Rl2a_p} 40 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 2400 0 0 {name=Rl2b_n w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 340 2370 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 340 2430 0 1 {name=l206 lab=outn}
T {as Rl2a_p} 380 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2400 0 0 {name=Mt2b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2370 0 1 {name=l207 lab=outn}
C {lab_pin.sym} 660 2400 0 0 {name=l208 lab=a2p}
C {lab_pin.sym} 700 2430 0 1 {name=l209 lab=t2b}
C {lab_pin.sym} 700 2400 0 1 {name=l210 lab=vss}
T {tracking pair} 720 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2400 0 0 {name=Mt2b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2370 0 1 {name=l211 lab=outp}
C {lab_pin.sym} 1000 2400 0 0 {name=l212 lab=a2n}
C {lab_pin.sym} 1040 2430 0 1 {name=l213 lab=t2b}
C {lab_pin.sym} 1040 2400 0 1 {name=l214 lab=vss}
T {tracking pair} 1060 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2400 0 0 {name=Mh2b_1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2370 0 1 {name=l215 lab=outn}
C {lab_pin.sym} 1340 2400 0 0 {name=l216 lab=outp}
C {lab_pin.sym} 1380 2430 0 1 {name=l217 lab=h2b}
C {lab_pin.sym} 1380 2400 0 1 {name=l218 lab=vss}
T {holding pair} 1400 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2400 0 0 {name=Mh2b_2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2370 0 1 {name=l219 lab=outp}
C {lab_pin.sym} 1680 2400 0 0 {name=l220 lab=outn}
C {lab_pin.sym} 1720 2430 0 1 {name=l221 lab=h2b}
C {lab_pin.sym} 1720 2400 0 1 {name=l222 lab=vss}
T {holding pair} 1740 2438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Mc2b_1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l223 lab=t2b}
C {lab_pin.sym} -20 2600 0 0 {name=l224 lab=g2n}
C {lab_pin.sym} 20 2630 0 1 {name=l225 lab=s2b}
C {lab_pin.sym} 20 2600 0 1 {name=l226 lab=vss}
T {clock pair, opposite phase, 20u as above} 40 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2600 0 0 {name=Mc2b_2 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2570 0 1 {name=l227 lab=h2b}
C {lab_pin.sym} 320 2600 0 0 {name=l228 lab=g2p}
C {lab_pin.sym} 360 2630 0 1 {name=l229 lab=s2b}
C {lab_pin.sym} 360 2600 0 1 {name=l230 lab=vss}
T {clock pair} 380 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2600 0 0 {name=Mf2b w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2570 0 1 {name=l231 lab=s2b}
C {lab_pin.sym} 660 2600 0 0 {name=l232 lab=start}
C {lab_pin.sym} 700 2630 0 1 {name=l233 lab=tl2b}
C {lab_pin.sym} 700 2600 0 1 {name=l234 lab=vss}
T {footer} 720 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2600 0 0 {name=Mtl2b w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2570 0 1 {name=l235 lab=tl2b}
C {lab_pin.sym} 1000 2600 0 0 {name=l236 lab=vbt}
C {lab_pin.sym} 1040 2630 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 1040 2600 0 1 {name=l238 lab=vss}
T {0.2 mA} 1060 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2600 0 0 {name=Cw2b_p C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1360 2570 0 1 {name=l239 lab=outp}
C {lab_pin.sym} 1360 2630 0 1 {name=l240 lab=vss}
T {output wiring} 1400 2638 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2600 0 0 {name=Cw2b_n C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l241 lab=outn}
C {lab_pin.sym} 1700 2630 0 1 {name=l242 lab=vss}
T {output wiring} 1740 2638 0 0 0.2 0.2 {}
T {stage 2 reset, master low and slave high} -40 2705 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=Ms2a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l243 lab=a2p}
C {lab_pin.sym} -20 2800 0 0 {name=l244 lab=startb}
C {lab_pin.sym} 20 2830 0 1 {name=l245 lab=k2a}
C {lab_pin.sym} 20 2800 0 1 {name=l246 lab=vss}
T {reset switch} 40 2838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2800 0 0 {name=Mk2a w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2770 0 1 {name=l247 lab=k2a}
C {lab_pin.sym} 320 2800 0 0 {name=l248 lab=vbt}
C {lab_pin.sym} 360 2830 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 360 2800 0 1 {name=l250 lab=vss}
T {sinks one latch current} 380 2838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2800 0 0 {name=Ms2b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2770 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 660 2800 0 0 {name=l252 lab=startb}
C {lab_pin.sym} 700 2830 0 1 {name=l253 lab=k2b}
C {lab_pin.sym} 700 2800 0 1 {name=l254 lab=vss}
T {reset switch} 720 2838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2800 0 0 {name=Mk2b w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 1 {name=l255 lab=k2b}
C {lab_pin.sym} 1000 2800 0 0 {name=l256 lab=vbt}
C {lab_pin.sym} 1040 2830 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 1040 2800 0 1 {name=l258 lab=vss}
T {sinks one latch current} 1060 2838 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=ckp}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=ckn}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=start}
C {ipin.sym} -300 -290 0 0 {name=p6 lab=idiv}
C {opin.sym} -300 -260 0 0 {name=p7 lab=outp}
C {opin.sym} -300 -230 0 0 {name=p8 lab=outn}
