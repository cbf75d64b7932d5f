v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1500 -420 -980 -420 {}
N -980 -420 300 -420 {}
N 300 -420 520 -420 {}
N 520 -420 1300 -420 {}
N 1300 -420 1520 -420 {}
N -1500 420 -1400 420 {}
N -1400 420 -1200 420 {}
N -1200 420 -1100 420 {}
N -1100 420 -980 420 {}
N -980 420 320 420 {}
N 320 420 820 420 {}
N 820 420 1320 420 {}
N 1320 420 1820 420 {}
C {lab_pin.sym} -1500 680 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1500 1520 0 0 {name=l2 lab=vss}
N -1500 680 -1300 680 {}
N -1300 680 -1140 680 {}
N -1140 680 300 680 {}
N 300 680 520 680 {}
N 520 680 1300 680 {}
N 1300 680 1520 680 {}
N -1500 1520 -1300 1520 {}
N -1300 1520 -1140 1520 {}
N -1140 1520 320 1520 {}
N 320 1520 820 1520 {}
N 820 1520 1320 1520 {}
N 1320 1520 1820 1520 {}
T {bias and reset control} -1500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -320 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -980 -350 -980 -420 {}
N -980 -320 -980 -350 {}
N -980 -290 -980 -250 {}
N -980 -250 -980 -210 {}
N -980 -250 -920 -250 {}
C {lab_pin.sym} -920 -250 0 1 {name=l3 lab=startb}
N -1020 -320 -1040 -320 {}
N -1040 -320 -1040 -250 {}
N -1040 -250 -1040 -180 {}
N -1040 -180 -1020 -180 {}
N -1120 -250 -1040 -250 {}
T {startb for the reset sinks} -960 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -180 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -980 -180 -980 -150 {}
N -980 -150 -980 420 {}
T {inverter delay lets the
tails take over first} -960 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 150 0 0 {name=Mdiode w=2.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 150 -1100 180 {}
N -1100 180 -1100 420 {}
N -1100 60 -1100 120 {}
N -1200 60 -1160 60 {}
N -1160 60 -1100 60 {}
N -1160 60 -1160 150 {}
N -1160 150 -1140 150 {}
N -1100 60 -1040 60 {}
C {lab_pin.sym} -1040 60 0 1 {name=l4 lab=vbt}
T {50 uA reference of
every tail and sink} -1090 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 -20 0 1 {name=Rshift w=0.5e-6 l=11.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N -1400 -100 -1200 -100 {}
N -1200 -100 -1200 -50 {}
N -1200 10 -1200 60 {}
T {6 kohm, clock gates 0.3 V
above the tail gate} -1290 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1400 -40 0 1 {name=Cclk w=15e-6 l=15e-6 m=1 model=cap_cmim spiceprefix=X}
N -1460 -100 -1400 -100 {}
N -1400 -100 -1400 -70 {}
N -1400 -10 -1400 420 {}
T {holds the clock bias
against feedthrough} -1390 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1200 150 0 1 {name=Ctail w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
N -1200 60 -1200 120 {}
N -1200 180 -1200 420 {}
T {1 pF, tail gates
ride through release} -1210 185 0 1 0.2 0.2 {}
T {stage 1 clock coupling} -840 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -700 -200 0 0 {name=Cc1_p w=16e-6 l=16e-6 m=1 model=cap_cmim spiceprefix=X}
N -840 -230 -700 -230 {}
N -700 -170 -700 -130 {}
T {0.38 pF, 90% of the tank
swing reaches the gates} -830 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 100 0 0 {name=Cc1_n w=16e-6 l=16e-6 m=1 model=cap_cmim spiceprefix=X}
N -840 70 -700 70 {}
N -700 130 -700 160 {}
T {as Cc1_p} -830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -70 0 0 {name=Rb1_p w=0.5e-6 l=19e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N -700 -130 -700 -100 {}
N -700 -40 -700 -20 {}
C {lab_pin.sym} -700 -20 0 0 {name=l5 lab=idiv}
T {10 kohm, corner far
below 916 MHz} -715 -95 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 220 0 0 {name=Rb1_n w=0.5e-6 l=19e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N -700 160 -700 190 {}
N -700 250 -700 270 {}
C {lab_pin.sym} -700 270 0 0 {name=l6 lab=idiv}
T {as Rb1_p} -715 205 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -560 -90 0 0 {name=Cw1_p C=5f model=cparasitic spiceprefix=X}
N -700 -130 -560 -130 {}
N -560 -130 -480 -130 {}
C {lab_pin.sym} -480 -130 0 1 {name=l7 lab=g1p}
N -560 -130 -560 -120 {}
C {lab_pin.sym} -560 -60 0 1 {name=l8 lab=vss}
T {clock wiring} -480 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -560 200 0 0 {name=Cw1_n C=5f model=cparasitic spiceprefix=X}
N -700 160 -560 160 {}
N -560 160 -480 160 {}
C {lab_pin.sym} -480 160 0 1 {name=l9 lab=g1n}
N -560 160 -560 170 {}
C {lab_pin.sym} -560 230 0 1 {name=l10 lab=vss}
T {clock wiring} -480 190 0 0 0.2 0.2 {}
T {stage 1 master latch} -100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 -370 0 0 {name=Rl1a_p w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 520 -400 520 -420 {}
N 520 -340 520 -250 {}
T {1.25 kohm, 0.5 V swing at 0.4 mA: the swing that
clocks stage 2 at ss, 1.08 V, 85 C} 640 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -340 0 1 {name=Rl1a_n w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 300 -370 300 -420 {}
N 300 -310 300 -280 {}
N -100 -280 -40 -280 {}
N -40 -280 20 -280 {}
N 20 -280 300 -280 {}
N 300 -280 420 -280 {}
C {lab_pin.sym} -100 -280 0 0 {name=l11 lab=a1n}
T {as Rl1a_p} 130 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mt1a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=b1n}
N 20 -130 20 -280 {}
N 20 -100 28 -100 {}
N 28 -100 28 -50 {}
N 28 -50 60 -50 {}
C {lab_pin.sym} 60 -50 0 1 {name=l13 lab=vss}
N 20 -70 20 -20 {}
T {tracking pair} -100 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 1 {name=Mt1a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -100 0 1 {name=l14 lab=b1p}
N 220 -130 220 -250 {}
N 220 -100 212 -100 {}
N 212 -100 212 -50 {}
N 212 -50 180 -50 {}
C {lab_pin.sym} 180 -50 0 0 {name=l15 lab=vss}
N 220 -70 220 -20 {}
N 20 -20 120 -20 {}
N 120 -20 220 -20 {}
N 120 -20 120 30 {}
N 220 -250 520 -250 {}
N 520 -250 620 -250 {}
N 620 -250 700 -250 {}
N 700 -250 820 -250 {}
N 820 -250 860 -250 {}
C {lab_pin.sym} 860 -250 0 1 {name=l16 lab=a1p}
T {tracking pair} 250 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 1 {name=Mh1a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -130 420 -190 {}
N 420 -190 420 -280 {}
N 460 -100 480 -100 {}
N 480 -100 480 -160 {}
N 480 -160 620 -160 {}
N 420 -100 412 -100 {}
N 412 -100 412 -50 {}
N 412 -50 380 -50 {}
C {lab_pin.sym} 380 -50 0 0 {name=l17 lab=vss}
N 420 -70 420 -20 {}
N 420 -20 520 -20 {}
N 520 -20 620 -20 {}
N 520 -20 520 30 {}
T {holding pair, loop
gain about 2} 410 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Mh1a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -130 620 -160 {}
N 620 -160 620 -250 {}
N 580 -100 560 -100 {}
N 560 -100 560 -190 {}
N 560 -190 420 -190 {}
N 620 -100 628 -100 {}
N 628 -100 628 -50 {}
N 628 -50 660 -50 {}
C {lab_pin.sym} 660 -50 0 1 {name=l18 lab=vss}
N 620 -20 620 -70 {}
T {holding pair} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mc1a_1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l19 lab=g1p}
N 120 60 128 60 {}
N 128 60 128 110 {}
N 128 110 160 110 {}
C {lab_pin.sym} 160 110 0 1 {name=l20 lab=vss}
N 120 90 120 130 {}
N 120 130 320 130 {}
T {wide clock pair steers
fully on 0.3 V} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 1 {name=Mc1a_2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 60 0 1 {name=l21 lab=g1n}
N 520 60 512 60 {}
N 512 60 512 110 {}
N 512 110 480 110 {}
C {lab_pin.sym} 480 110 0 0 {name=l22 lab=vss}
N 320 130 520 130 {}
N 520 130 520 90 {}
N 320 130 320 180 {}
T {clock pair} 600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mf1a w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l23 lab=start}
N 320 210 328 210 {}
N 328 210 328 260 {}
N 328 260 360 260 {}
C {lab_pin.sym} 360 260 0 1 {name=l24 lab=vss}
N 320 240 320 290 {}
T {footer, 20 mV at 0.4 mA} 130 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=Mtl1a w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l25 lab=vbt}
N 320 320 320 350 {}
N 320 350 320 420 {}
T {8 x Mdiode, 0.4 mA} 130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -190 0 0 {name=Cw1a_p C=10f model=cparasitic spiceprefix=X}
N 700 -250 700 -220 {}
C {lab_pin.sym} 700 -160 0 1 {name=l26 lab=vss}
T {latch wiring} 715 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -40 -220 0 1 {name=Cw1a_n C=10f model=cparasitic spiceprefix=X}
N -40 -280 -40 -250 {}
C {lab_pin.sym} -40 -190 0 0 {name=l27 lab=vss}
T {latch wiring} -150 -165 0 0 0.2 0.2 {}
T {stage 1 slave latch} 900 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1520 -370 0 0 {name=Rl1b_p w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1520 -400 1520 -420 {}
N 1520 -340 1520 -250 {}
T {as Rl1a_p} 1640 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -340 0 1 {name=Rl1b_n w=2e-6 l=9.5e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -370 1300 -420 {}
N 1300 -310 1300 -280 {}
N 900 -280 960 -280 {}
N 960 -280 1020 -280 {}
N 1020 -280 1300 -280 {}
N 1300 -280 1420 -280 {}
C {lab_pin.sym} 900 -280 0 0 {name=l28 lab=b1n}
T {as Rl1a_p} 1130 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=Mt1b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l29 lab=a1p}
N 1020 -130 1020 -280 {}
N 1020 -100 1028 -100 {}
N 1028 -100 1028 -50 {}
N 1028 -50 1060 -50 {}
C {lab_pin.sym} 1060 -50 0 1 {name=l30 lab=vss}
N 1020 -70 1020 -20 {}
T {tracking pair} 900 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 1 {name=Mt1b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 1 {name=l31 lab=a1n}
N 1220 -130 1220 -250 {}
N 1220 -100 1212 -100 {}
N 1212 -100 1212 -50 {}
N 1212 -50 1180 -50 {}
C {lab_pin.sym} 1180 -50 0 0 {name=l32 lab=vss}
N 1220 -70 1220 -20 {}
N 1020 -20 1120 -20 {}
N 1120 -20 1220 -20 {}
N 1120 -20 1120 30 {}
N 1220 -250 1520 -250 {}
N 1520 -250 1620 -250 {}
N 1620 -250 1700 -250 {}
N 1700 -250 1820 -250 {}
N 1820 -250 1860 -250 {}
C {lab_pin.sym} 1860 -250 0 1 {name=l33 lab=b1p}
T {tracking pair} 1250 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 1 {name=Mh1b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -130 1420 -190 {}
N 1420 -190 1420 -280 {}
N 1460 -100 1480 -100 {}
N 1480 -100 1480 -160 {}
N 1480 -160 1620 -160 {}
N 1420 -100 1412 -100 {}
N 1412 -100 1412 -50 {}
N 1412 -50 1380 -50 {}
C {lab_pin.sym} 1380 -50 0 0 {name=l34 lab=vss}
N 1420 -70 1420 -20 {}
N 1420 -20 1520 -20 {}
N 1520 -20 1620 -20 {}
N 1520 -20 1520 30 {}
T {holding pair} 1410 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=Mh1b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -130 1620 -160 {}
N 1620 -160 1620 -250 {}
N 1580 -100 1560 -100 {}
N 1560 -100 1560 -190 {}
N 1560 -190 1420 -190 {}
N 1620 -100 1628 -100 {}
N 1628 -100 1628 -50 {}
N 1628 -50 1660 -50 {}
C {lab_pin.sym} 1660 -50 0 1 {name=l35 lab=vss}
N 1620 -20 1620 -70 {}
T {holding pair} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=Mc1b_1 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l36 lab=g1n}
N 1120 60 1128 60 {}
N 1128 60 1128 110 {}
N 1128 110 1160 110 {}
C {lab_pin.sym} 1160 110 0 1 {name=l37 lab=vss}
N 1120 90 1120 130 {}
N 1120 130 1320 130 {}
T {clock pair,
opposite phase} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 1 {name=Mc1b_2 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 60 0 1 {name=l38 lab=g1p}
N 1520 60 1512 60 {}
N 1512 60 1512 110 {}
N 1512 110 1480 110 {}
C {lab_pin.sym} 1480 110 0 0 {name=l39 lab=vss}
N 1320 130 1520 130 {}
N 1520 130 1520 90 {}
N 1320 130 1320 180 {}
T {clock pair} 1600 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 210 0 0 {name=Mf1b w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l40 lab=start}
N 1320 210 1328 210 {}
N 1328 210 1328 260 {}
N 1328 260 1360 260 {}
C {lab_pin.sym} 1360 260 0 1 {name=l41 lab=vss}
N 1320 240 1320 290 {}
T {footer} 1130 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=Mtl1b w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 320 0 0 {name=l42 lab=vbt}
N 1320 320 1320 350 {}
N 1320 350 1320 420 {}
T {0.4 mA} 1130 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -190 0 0 {name=Cw1b_p C=10f model=cparasitic spiceprefix=X}
N 1700 -250 1700 -220 {}
C {lab_pin.sym} 1700 -160 0 1 {name=l43 lab=vss}
T {latch wiring} 1715 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -220 0 1 {name=Cw1b_n C=10f model=cparasitic spiceprefix=X}
N 960 -280 960 -250 {}
C {lab_pin.sym} 960 -190 0 0 {name=l44 lab=vss}
T {latch wiring} 850 -165 0 0 0.2 0.2 {}
T {stage 1 reset, master low and slave high} 700 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Ms1a w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -250 820 30 {}
C {lab_pin.sym} 780 60 0 0 {name=l45 lab=startb}
N 820 60 828 60 {}
N 828 60 828 110 {}
N 828 110 860 110 {}
C {lab_pin.sym} 860 110 0 1 {name=l46 lab=vss}
N 820 90 820 170 {}
T {reset switch} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mk1a w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l47 lab=vbt}
N 820 200 820 230 {}
N 820 230 820 420 {}
T {sinks one latch current} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=Ms1b w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -250 1820 30 {}
C {lab_pin.sym} 1780 60 0 0 {name=l48 lab=startb}
N 1820 60 1828 60 {}
N 1828 60 1828 110 {}
N 1828 110 1860 110 {}
C {lab_pin.sym} 1860 110 0 1 {name=l49 lab=vss}
N 1820 90 1820 170 {}
T {reset switch, holds b1 equal to
a1 so that a part phase at
release moves only a1} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mk1b w=20u l=0.26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=vbt}
N 1820 200 1820 230 {}
N 1820 230 1820 420 {}
T {sinks one latch current} 1840 250 0 0 0.2 0.2 {}
T {stage 2 clock coupling and reset offsets, from the tail bias so that they are off with the bias} -1500 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -940 970 0 0 {name=Cc2_p w=13e-6 l=13e-6 m=1 model=cap_cmim spiceprefix=X}
N -940 940 -940 910 {}
C {lab_pin.sym} -940 910 0 1 {name=l51 lab=b1n}
N -1140 1000 -940 1000 {}
T {0.25 pF, from b1n: the first
b1 edge after release clocks
the output} -890 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -940 1230 0 0 {name=Cc2_n w=13e-6 l=13e-6 m=1 model=cap_cmim spiceprefix=X}
N -940 1200 -940 1170 {}
C {lab_pin.sym} -940 1170 0 1 {name=l52 lab=b1p}
N -1140 1260 -940 1260 {}
T {as Cc2_p} -1060 1215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -820 1060 0 0 {name=Rb2_p w=0.5e-6 l=38e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N -940 1000 -820 1000 {}
N -820 1000 -820 1030 {}
N -820 1090 -820 1110 {}
C {lab_pin.sym} -820 1110 0 0 {name=l53 lab=idiv}
T {20 kohm, corner far
below 458 MHz} -835 1040 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -820 1320 0 0 {name=Rb2_n w=0.5e-6 l=38e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N -940 1260 -820 1260 {}
N -820 1260 -820 1290 {}
N -820 1350 -820 1370 {}
C {lab_pin.sym} -820 1370 0 0 {name=l54 lab=idiv}
T {as Rb2_p} -835 1300 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1280 1440 0 1 {name=Mo2_ref w=0.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1300 840 -1300 1410 {}
N -1300 1440 -1300 1470 {}
N -1300 1470 -1300 1520 {}
N -1260 1440 -1220 1440 {}
N -1220 1440 -1180 1440 {}
N -1220 1440 -1220 1400 {}
C {lab_pin.sym} -1220 1400 0 0 {name=l55 lab=vbt}
T {a fifth of Mdiode, 10 uA} -1490 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 780 0 1 {name=Mo2_d w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1300 750 -1300 680 {}
N -1300 780 -1300 750 {}
N -1300 810 -1300 840 {}
N -1300 840 -1240 840 {}
N -1240 840 -1240 780 {}
N -1260 780 -1240 780 {}
N -1240 780 -1180 780 {}
T {turns the offset
current to a source} -1490 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 780 0 0 {name=Mo2_src w=1.7u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1140 750 -1140 680 {}
N -1140 780 -1140 750 {}
N -1140 810 -1140 890 {}
T {8.5 uA, lifts g2p
0.17 V over Rb2_p} -1070 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 920 0 0 {name=Mo2_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 920 0 0 {name=l56 lab=start}
N -1140 920 -1132 920 {}
N -1132 920 -1132 970 {}
N -1132 970 -1100 970 {}
C {lab_pin.sym} -1100 970 0 1 {name=l57 lab=vdd}
N -1140 950 -1140 1000 {}
T {on while start is low} -1070 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 1320 0 0 {name=Mo2_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 1320 0 0 {name=l58 lab=startb}
N -1140 1320 -1132 1320 {}
N -1132 1320 -1132 1370 {}
N -1132 1370 -1100 1370 {}
C {lab_pin.sym} -1100 1370 0 1 {name=l59 lab=vss}
N -1140 1290 -1140 1260 {}
N -1140 1350 -1140 1410 {}
T {on while start is low} -1100 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 1440 0 0 {name=Mo2_snk w=0.5u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1140 1440 -1140 1470 {}
N -1140 1470 -1140 1520 {}
T {10 uA, lowers g2n
0.2 V over Rb2_n} -1050 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 1040 0 0 {name=Cw2_p C=5f model=cparasitic spiceprefix=X}
N -820 1000 -700 1000 {}
N -700 1000 -620 1000 {}
C {lab_pin.sym} -620 1000 0 1 {name=l60 lab=g2p}
N -700 1000 -700 1010 {}
C {lab_pin.sym} -700 1070 0 1 {name=l61 lab=vss}
T {clock wiring} -610 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 1300 0 0 {name=Cw2_n C=5f model=cparasitic spiceprefix=X}
N -820 1260 -700 1260 {}
N -700 1260 -620 1260 {}
C {lab_pin.sym} -620 1260 0 1 {name=l62 lab=g2n}
N -700 1260 -700 1270 {}
C {lab_pin.sym} -700 1330 0 1 {name=l63 lab=vss}
T {clock wiring} -610 1290 0 0 0.2 0.2 {}
T {stage 2 master latch} -100 620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 730 0 0 {name=Rl2a_p w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 520 700 520 680 {}
N 520 760 520 850 {}
T {1.6 kohm, 0.3 V swing at 0.2 mA} 640 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 760 0 1 {name=Rl2a_n w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 300 730 300 680 {}
N 300 790 300 820 {}
N -100 820 -40 820 {}
N -40 820 20 820 {}
N 20 820 300 820 {}
N 300 820 420 820 {}
C {lab_pin.sym} -100 820 0 0 {name=l64 lab=a2n}
T {as Rl2a_p} 130 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mt2a_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=outn}
N 20 970 20 820 {}
N 20 1000 28 1000 {}
N 28 1000 28 1050 {}
N 28 1050 60 1050 {}
C {lab_pin.sym} 60 1050 0 1 {name=l66 lab=vss}
N 20 1030 20 1080 {}
T {tracking pair} -100 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 1 {name=Mt2a_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1000 0 1 {name=l67 lab=outp}
N 220 970 220 850 {}
N 220 1000 212 1000 {}
N 212 1000 212 1050 {}
N 212 1050 180 1050 {}
C {lab_pin.sym} 180 1050 0 0 {name=l68 lab=vss}
N 220 1030 220 1080 {}
N 20 1080 120 1080 {}
N 120 1080 220 1080 {}
N 120 1080 120 1130 {}
N 220 850 520 850 {}
N 520 850 620 850 {}
N 620 850 700 850 {}
N 700 850 820 850 {}
N 820 850 860 850 {}
C {lab_pin.sym} 860 850 0 1 {name=l69 lab=a2p}
T {tracking pair} 250 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 1 {name=Mh2a_1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 970 420 910 {}
N 420 910 420 820 {}
N 460 1000 480 1000 {}
N 480 1000 480 940 {}
N 480 940 620 940 {}
N 420 1000 412 1000 {}
N 412 1000 412 1050 {}
N 412 1050 380 1050 {}
C {lab_pin.sym} 380 1050 0 0 {name=l70 lab=vss}
N 420 1030 420 1080 {}
N 420 1080 520 1080 {}
N 520 1080 620 1080 {}
N 520 1080 520 1130 {}
T {wide holding pair
keeps gain above 1
on a weak clock} 410 1090 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mh2a_2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 970 620 940 {}
N 620 940 620 850 {}
N 580 1000 560 1000 {}
N 560 1000 560 910 {}
N 560 910 420 910 {}
N 620 1000 628 1000 {}
N 628 1000 628 1050 {}
N 628 1050 660 1050 {}
C {lab_pin.sym} 660 1050 0 1 {name=l71 lab=vss}
N 620 1080 620 1030 {}
T {holding pair} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1160 0 0 {name=Mc2a_1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1160 0 0 {name=l72 lab=g2p}
N 120 1160 128 1160 {}
N 128 1160 128 1210 {}
N 128 1210 160 1210 {}
C {lab_pin.sym} 160 1210 0 1 {name=l73 lab=vss}
N 120 1190 120 1230 {}
N 120 1230 320 1230 {}
T {clock pair, 20u: with stage 1's
0.5 V swing, steers the whole
tail at ss, 85 C, 1.08 V
(10u lost half periods there)} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1160 0 1 {name=Mc2a_2 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1160 0 1 {name=l74 lab=g2n}
N 520 1160 512 1160 {}
N 512 1160 512 1210 {}
N 512 1210 480 1210 {}
C {lab_pin.sym} 480 1210 0 0 {name=l75 lab=vss}
N 320 1230 520 1230 {}
N 520 1230 520 1190 {}
N 320 1230 320 1280 {}
T {clock pair} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1310 0 0 {name=Mf2a w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1310 0 0 {name=l76 lab=start}
N 320 1310 328 1310 {}
N 328 1310 328 1360 {}
N 328 1360 360 1360 {}
C {lab_pin.sym} 360 1360 0 1 {name=l77 lab=vss}
N 320 1340 320 1390 {}
T {footer} 130 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1420 0 0 {name=Mtl2a w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1420 0 0 {name=l78 lab=vbt}
N 320 1420 320 1450 {}
N 320 1450 320 1520 {}
T {4 x Mdiode, 0.2 mA} 130 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 910 0 0 {name=Cw2a_p C=10f model=cparasitic spiceprefix=X}
N 700 850 700 880 {}
C {lab_pin.sym} 700 940 0 1 {name=l79 lab=vss}
T {latch wiring} 715 955 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -40 880 0 1 {name=Cw2a_n C=10f model=cparasitic spiceprefix=X}
N -40 820 -40 850 {}
C {lab_pin.sym} -40 910 0 0 {name=l80 lab=vss}
T {latch wiring} -150 935 0 0 0.2 0.2 {}
T {stage 2 slave latch} 900 620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 760 0 1 {name=Rl2b_p w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 730 1300 680 {}
N 1300 790 1300 820 {}
N 900 820 960 820 {}
N 960 820 1020 820 {}
N 1020 820 1300 820 {}
N 1300 820 1420 820 {}
C {lab_pin.sym} 900 820 0 0 {name=l81 lab=outp}
T {as Rl2a_p} 1130 715 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 730 0 0 {name=Rl2b_n w=1e-6 l=6.1e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1520 700 1520 680 {}
N 1520 760 1520 850 {}
T {as Rl2a_p} 1640 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 1 {name=Mt2b_1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1000 0 1 {name=l82 lab=a2p}
N 1220 970 1220 850 {}
N 1220 1000 1212 1000 {}
N 1212 1000 1212 1050 {}
N 1212 1050 1180 1050 {}
C {lab_pin.sym} 1180 1050 0 0 {name=l83 lab=vss}
N 1220 1030 1220 1080 {}
N 1220 850 1520 850 {}
N 1520 850 1620 850 {}
N 1620 850 1700 850 {}
N 1700 850 1820 850 {}
N 1820 850 1860 850 {}
T {tracking pair} 1250 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=Mt2b_2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l84 lab=a2n}
N 1020 970 1020 820 {}
N 1020 1000 1028 1000 {}
N 1028 1000 1028 1050 {}
N 1028 1050 1060 1050 {}
C {lab_pin.sym} 1060 1050 0 1 {name=l85 lab=vss}
N 1020 1030 1020 1080 {}
N 1020 1080 1120 1080 {}
N 1120 1080 1220 1080 {}
N 1120 1080 1120 1130 {}
T {tracking pair} 900 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mh2b_1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 970 1620 940 {}
N 1620 940 1620 850 {}
N 1580 1000 1560 1000 {}
N 1560 1000 1560 910 {}
N 1560 910 1420 910 {}
N 1620 1000 1628 1000 {}
N 1628 1000 1628 1050 {}
N 1628 1050 1660 1050 {}
C {lab_pin.sym} 1660 1050 0 1 {name=l86 lab=vss}
N 1620 1080 1620 1030 {}
T {holding pair} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 1 {name=Mh2b_2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 970 1420 910 {}
N 1420 910 1420 820 {}
N 1460 1000 1480 1000 {}
N 1480 1000 1480 940 {}
N 1480 940 1620 940 {}
N 1420 1000 1412 1000 {}
N 1412 1000 1412 1050 {}
N 1412 1050 1380 1050 {}
C {lab_pin.sym} 1380 1050 0 0 {name=l87 lab=vss}
N 1420 1030 1420 1080 {}
N 1420 1080 1520 1080 {}
N 1520 1080 1620 1080 {}
N 1520 1080 1520 1130 {}
T {holding pair} 1410 1090 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=Mc2b_1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1160 0 0 {name=l88 lab=g2n}
N 1120 1160 1128 1160 {}
N 1128 1160 1128 1210 {}
N 1128 1210 1160 1210 {}
C {lab_pin.sym} 1160 1210 0 1 {name=l89 lab=vss}
N 1120 1190 1120 1230 {}
N 1120 1230 1320 1230 {}
T {clock pair, opposite
phase, 20u as above} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1160 0 1 {name=Mc2b_2 w=20u l=0.13u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1160 0 1 {name=l90 lab=g2p}
N 1520 1160 1512 1160 {}
N 1512 1160 1512 1210 {}
N 1512 1210 1480 1210 {}
C {lab_pin.sym} 1480 1210 0 0 {name=l91 lab=vss}
N 1320 1230 1520 1230 {}
N 1520 1230 1520 1190 {}
N 1320 1230 1320 1280 {}
T {clock pair} 1600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1310 0 0 {name=Mf2b w=12u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l92 lab=start}
N 1320 1310 1328 1310 {}
N 1328 1310 1328 1360 {}
N 1328 1360 1360 1360 {}
C {lab_pin.sym} 1360 1360 0 1 {name=l93 lab=vss}
N 1320 1340 1320 1390 {}
T {footer} 1130 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1420 0 0 {name=Mtl2b w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1420 0 0 {name=l94 lab=vbt}
N 1320 1420 1320 1450 {}
N 1320 1450 1320 1520 {}
T {0.2 mA} 1130 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 880 0 1 {name=Cw2b_p C=10f model=cparasitic spiceprefix=X}
N 960 820 960 850 {}
C {lab_pin.sym} 960 910 0 0 {name=l95 lab=vss}
T {output wiring} 850 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 910 0 0 {name=Cw2b_n C=10f model=cparasitic spiceprefix=X}
N 1700 850 1700 880 {}
C {lab_pin.sym} 1700 940 0 1 {name=l96 lab=vss}
T {output wiring} 1715 955 0 0 0.2 0.2 {}
T {stage 2 reset, master low and slave high} 700 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1160 0 0 {name=Ms2a w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 850 820 1130 {}
C {lab_pin.sym} 780 1160 0 0 {name=l97 lab=startb}
N 820 1160 828 1160 {}
N 828 1160 828 1210 {}
N 828 1210 860 1210 {}
C {lab_pin.sym} 860 1210 0 1 {name=l98 lab=vss}
N 820 1190 820 1270 {}
T {reset switch} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=Mk2a w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1300 0 0 {name=l99 lab=vbt}
N 820 1300 820 1330 {}
N 820 1330 820 1520 {}
T {sinks one latch current} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=Ms2b w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 850 1820 1130 {}
C {lab_pin.sym} 1780 1160 0 0 {name=l100 lab=startb}
N 1820 1160 1828 1160 {}
N 1828 1160 1828 1210 {}
N 1828 1210 1860 1210 {}
C {lab_pin.sym} 1860 1210 0 1 {name=l101 lab=vss}
N 1820 1190 1820 1270 {}
T {reset switch} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=Mk2b w=10u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l102 lab=vbt}
N 1820 1300 1820 1330 {}
N 1820 1330 1820 1520 {}
T {sinks one latch current} 1840 1350 0 0 0.2 0.2 {}
C {iopin.sym} -1500 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1500 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -840 -230 0 0 {name=p3 lab=ckp}
C {ipin.sym} -840 70 0 0 {name=p4 lab=ckn}
C {ipin.sym} -1120 -250 0 0 {name=p5 lab=start}
C {ipin.sym} -1460 -100 0 0 {name=p6 lab=idiv}
C {opin.sym} 1860 890 0 0 {name=p7 lab=outp}
C {opin.sym} 1860 850 0 0 {name=p8 lab=outn}
