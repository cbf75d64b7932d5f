v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} -100 -300 0 0 0.3 0.3 {}
T {start-up} 280 -300 0 0 0.3 0.3 {}
T {reference core} 1000 -300 0 0 0.3 0.3 {}
T {error amplifier and its tail bias} 200 420 0 0 0.3 0.3 {}
T {nmos bias and cascode} 1640 420 0 0 0.3 0.3 {}
T {reference driver} 2800 420 0 0 0.3 0.3 {}
T {outputs} 0 1120 0 0 0.3 0.3 {}
T {vpre driver} 1000 1000 0 0 0.3 0.3 {}
N -140 -20 -60 -20 {lab=en}
N -60 -20 -60 -100 {lab=en}
N -60 -100 -20 -100 {lab=en}
N -60 -20 -60 60 {lab=en}
N -60 60 -20 60 {lab=en}
N 20 -70 20 10 {lab=en_b}
N 20 10 20 30 {lab=en_b}
N 20 10 120 10 {lab=en_b}
N 20 -100 28 -100 {lab=vdd}
N 28 -100 28 -130 {lab=vdd}
N 28 -130 20 -130 {lab=vdd}
N 20 60 28 60 {lab=vss}
N 28 60 28 90 {lab=vss}
N 28 90 20 90 {lab=vss}
N 320 -70 320 -20 {lab=start}
N 320 -20 320 30 {lab=start}
N 320 -20 520 -20 {lab=start}
N 520 -20 520 30 {lab=start}
N 520 -20 620 -20 {lab=start}
N 620 -20 620 60 {lab=start}
N 620 60 680 60 {lab=start}
N 720 30 720 0 {lab=pbias}
N 720 0 800 0 {lab=pbias}
N 320 -100 328 -100 {lab=vdd}
N 328 -100 328 -130 {lab=vdd}
N 328 -130 320 -130 {lab=vdd}
N 320 60 328 60 {lab=vss}
N 328 60 328 90 {lab=vss}
N 328 90 320 90 {lab=vss}
N 520 60 528 60 {lab=vss}
N 528 60 528 90 {lab=vss}
N 528 90 520 90 {lab=vss}
N 720 60 728 60 {lab=vss}
N 728 60 728 90 {lab=vss}
N 728 90 720 90 {lab=vss}
N 1020 -70 1020 -20 {lab=pbias}
N 1020 -20 1060 -20 {lab=pbias}
N 1020 -100 1028 -100 {lab=vdd}
N 1028 -100 1028 -130 {lab=vdd}
N 1028 -130 1020 -130 {lab=vdd}
N 1220 -70 1220 -20 {lab=branch_a}
N 1220 -20 1220 30 {lab=branch_a}
N 1220 -20 1340 -20 {lab=branch_a}
N 1340 -20 1340 30 {lab=branch_a}
N 1340 -20 1480 -20 {lab=branch_a}
N 1480 -20 1480 150 {lab=branch_a}
N 1220 -100 1228 -100 {lab=vdd}
N 1228 -100 1228 -130 {lab=vdd}
N 1228 -130 1220 -130 {lab=vdd}
N 1180 60 1160 60 {lab=vss}
N 1160 60 1160 80 {lab=vss}
N 2220 -70 2220 -20 {lab=branch_b}
N 2220 -20 2220 30 {lab=branch_b}
N 2220 -20 2360 -20 {lab=branch_b}
N 2360 -20 2360 30 {lab=branch_b}
N 2360 -20 2480 -20 {lab=branch_b}
N 2480 -20 2480 30 {lab=branch_b}
N 2220 -100 2228 -100 {lab=vdd}
N 2228 -100 2228 -130 {lab=vdd}
N 2228 -130 2220 -130 {lab=vdd}
N 2220 90 2220 150 {lab=emitter_b}
N 2180 180 2160 180 {lab=vss}
N 2160 180 2160 200 {lab=vss}
N 220 630 220 700 {lab=tail_top}
N 220 600 228 600 {lab=vdd}
N 228 600 228 570 {lab=vdd}
N 228 570 220 570 {lab=vdd}
N 220 760 220 800 {lab=tail_bias}
N 220 800 320 800 {lab=tail_bias}
N 320 800 520 800 {lab=tail_bias}
N 520 800 580 800 {lab=tail_bias}
N 320 800 320 870 {lab=tail_bias}
N 520 800 520 870 {lab=tail_bias}
N 580 800 580 900 {lab=tail_bias}
N 560 900 580 900 {lab=tail_bias}
N 580 900 780 900 {lab=tail_bias}
N 320 900 328 900 {lab=vss}
N 328 900 328 930 {lab=vss}
N 328 930 320 930 {lab=vss}
N 520 900 512 900 {lab=vss}
N 512 900 512 930 {lab=vss}
N 512 930 520 930 {lab=vss}
N 820 900 828 900 {lab=vss}
N 828 900 828 930 {lab=vss}
N 828 930 820 930 {lab=vss}
N 720 790 720 840 {lab=tail}
N 720 840 820 840 {lab=tail}
N 820 840 920 840 {lab=tail}
N 920 840 920 790 {lab=tail}
N 820 840 820 870 {lab=tail}
N 720 760 728 760 {lab=vss}
N 728 760 728 800 {lab=vss}
N 920 760 912 760 {lab=vss}
N 912 760 912 800 {lab=vss}
N 760 600 800 600 {lab=mirror_d}
N 800 600 880 600 {lab=mirror_d}
N 720 630 720 680 {lab=mirror_d}
N 720 680 720 730 {lab=mirror_d}
N 720 680 800 680 {lab=mirror_d}
N 800 680 800 600 {lab=mirror_d}
N 720 600 712 600 {lab=vdd}
N 712 600 712 570 {lab=vdd}
N 712 570 720 570 {lab=vdd}
N 920 600 928 600 {lab=vdd}
N 928 600 928 570 {lab=vdd}
N 928 570 920 570 {lab=vdd}
N 920 630 920 680 {lab=pbias}
N 920 680 920 730 {lab=pbias}
N 920 680 1100 680 {lab=pbias}
N 1100 680 1100 710 {lab=pbias}
N 1100 680 1300 680 {lab=pbias}
N 1300 680 1300 650 {lab=pbias}
N 1300 680 1400 680 {lab=pbias}
N 1720 630 1720 680 {lab=nbias}
N 1720 680 1720 730 {lab=nbias}
N 1720 680 1600 680 {lab=nbias}
N 1600 680 1600 900 {lab=nbias}
N 1600 900 1680 900 {lab=nbias}
N 1720 680 1920 680 {lab=nbias}
N 1920 680 1920 730 {lab=nbias}
N 1920 680 2040 680 {lab=nbias}
N 2040 680 2040 730 {lab=nbias}
N 2040 680 2120 680 {lab=nbias}
N 1720 790 1720 870 {lab=nbias_s}
N 1720 600 1728 600 {lab=vdd}
N 1728 600 1728 570 {lab=vdd}
N 1728 570 1720 570 {lab=vdd}
N 1720 760 1728 760 {lab=vss}
N 1728 760 1728 900 {lab=vss}
N 1720 900 1728 900 {lab=vss}
N 1728 900 1728 930 {lab=vss}
N 1728 930 1720 930 {lab=vss}
N 1920 760 1928 760 {lab=vss}
N 1928 760 1928 790 {lab=vss}
N 1928 790 1920 790 {lab=vss}
N 2320 630 2320 680 {lab=vcas}
N 2320 680 2320 730 {lab=vcas}
N 2320 680 2260 680 {lab=vcas}
N 2260 680 2260 760 {lab=vcas}
N 2260 760 2280 760 {lab=vcas}
N 2320 680 2520 680 {lab=vcas}
N 2520 680 2520 730 {lab=vcas}
N 2520 680 2600 680 {lab=vcas}
N 2320 600 2328 600 {lab=vdd}
N 2328 600 2328 570 {lab=vdd}
N 2328 570 2320 570 {lab=vdd}
N 2320 760 2328 760 {lab=vss}
N 2328 760 2328 790 {lab=vss}
N 2328 790 2320 790 {lab=vss}
N 2520 760 2528 760 {lab=vss}
N 2528 760 2528 790 {lab=vss}
N 2528 790 2520 790 {lab=vss}
N 2920 630 2920 680 {lab=drive_ref}
N 2920 680 2860 680 {lab=drive_ref}
N 2860 680 2860 600 {lab=drive_ref}
N 2860 600 2880 600 {lab=drive_ref}
N 2920 680 2920 730 {lab=drive_ref}
N 2920 680 3040 680 {lab=drive_ref}
N 3040 680 3040 710 {lab=drive_ref}
N 3040 770 3040 800 {lab=drive_g}
N 2920 600 2928 600 {lab=vdd}
N 2928 600 2928 570 {lab=vdd}
N 2928 570 2920 570 {lab=vdd}
N 2920 760 2928 760 {lab=vss}
N 2928 760 2928 790 {lab=vss}
N 2928 790 2920 790 {lab=vss}
N 20 1330 20 1380 {lab=ivco}
N 20 1380 60 1380 {lab=ivco}
N 220 1330 220 1380 {lab=idiv}
N 220 1380 260 1380 {lab=idiv}
N 420 1330 420 1380 {lab=iconv}
N 420 1380 460 1380 {lab=iconv}
N 620 1330 620 1380 {lab=icp}
N 620 1380 660 1380 {lab=icp}
N 820 1330 820 1380 {lab=iamp}
N 820 1380 860 1380 {lab=iamp}
N 20 1300 28 1300 {lab=vdd}
N 28 1300 28 1270 {lab=vdd}
N 28 1270 20 1270 {lab=vdd}
N 220 1300 228 1300 {lab=vdd}
N 228 1300 228 1270 {lab=vdd}
N 228 1270 220 1270 {lab=vdd}
N 420 1300 428 1300 {lab=vdd}
N 428 1300 428 1270 {lab=vdd}
N 428 1270 420 1270 {lab=vdd}
N 620 1300 628 1300 {lab=vdd}
N 628 1300 628 1270 {lab=vdd}
N 628 1270 620 1270 {lab=vdd}
N 820 1300 828 1300 {lab=vdd}
N 828 1300 828 1270 {lab=vdd}
N 828 1270 820 1270 {lab=vdd}
N 1220 1330 1220 1380 {lab=follow_g}
N 1220 1380 1220 1430 {lab=follow_g}
N 1220 1380 1160 1380 {lab=follow_g}
N 1160 1380 1160 1460 {lab=follow_g}
N 1160 1460 1180 1460 {lab=follow_g}
N 1220 1380 1500 1380 {lab=follow_g}
N 1500 1380 1500 1430 {lab=follow_g}
N 1500 1380 1620 1380 {lab=follow_g}
N 1620 1380 1620 1430 {lab=follow_g}
N 1620 1380 1740 1380 {lab=follow_g}
N 1740 1380 1740 1340 {lab=follow_g}
N 1740 1340 1780 1340 {lab=follow_g}
N 1220 1300 1228 1300 {lab=vdd}
N 1228 1300 1228 1270 {lab=vdd}
N 1228 1270 1220 1270 {lab=vdd}
N 1220 1490 1220 1530 {lab=vpre_ref}
N 1220 1530 1220 1570 {lab=vpre_ref}
N 1220 1530 1100 1530 {lab=vpre_ref}
N 1220 1630 1220 1690 {lab=sink_s}
N 1220 1460 1228 1460 {lab=vss}
N 1228 1460 1228 1600 {lab=vss}
N 1220 1600 1228 1600 {lab=vss}
N 1228 1600 1228 1720 {lab=vss}
N 1220 1720 1228 1720 {lab=vss}
N 1228 1720 1228 1750 {lab=vss}
N 1228 1750 1220 1750 {lab=vss}
N 1500 1460 1508 1460 {lab=vss}
N 1508 1460 1508 1490 {lab=vss}
N 1508 1490 1500 1490 {lab=vss}
N 1820 1310 1820 1220 {lab=drive_g}
N 1820 1220 1920 1220 {lab=drive_g}
N 1920 1220 2120 1220 {lab=drive_g}
N 2120 1220 2200 1220 {lab=drive_g}
N 2200 1220 2300 1220 {lab=drive_g}
N 1920 1170 1920 1220 {lab=drive_g}
N 2120 1170 2120 1220 {lab=drive_g}
N 2200 1220 2200 1250 {lab=drive_g}
N 2300 1220 2300 1140 {lab=drive_g}
N 2300 1140 2340 1140 {lab=drive_g}
N 1920 1140 1928 1140 {lab=vdd}
N 1928 1140 1928 1110 {lab=vdd}
N 1928 1110 1920 1110 {lab=vdd}
N 2120 1140 2128 1140 {lab=vdd}
N 2128 1140 2128 1110 {lab=vdd}
N 2128 1110 2120 1110 {lab=vdd}
N 2380 1140 2388 1140 {lab=vdd}
N 2388 1140 2388 1110 {lab=vdd}
N 2388 1110 2380 1110 {lab=vdd}
N 1820 1340 1828 1340 {lab=vss}
N 1828 1340 1828 1400 {lab=vss}
N 1828 1400 1880 1400 {lab=vss}
N 1820 1370 1820 1440 {lab=vpre}
N 1820 1440 1980 1440 {lab=vpre}
N 1980 1440 2100 1440 {lab=vpre}
N 2100 1440 2380 1440 {lab=vpre}
N 2380 1440 2440 1440 {lab=vpre}
N 2440 1440 2780 1440 {lab=vpre}
N 2780 1440 2960 1440 {lab=vpre}
N 2960 1440 3060 1440 {lab=vpre}
N 1980 1440 1980 1470 {lab=vpre}
N 2100 1440 2100 1470 {lab=vpre}
N 2380 1170 2380 1440 {lab=vpre}
N 2440 1440 2440 1470 {lab=vpre}
N 2780 1440 2780 1470 {lab=vpre}
N 2960 1410 2960 1440 {lab=vpre}
N 1980 1500 1988 1500 {lab=vss}
N 1988 1500 1988 1530 {lab=vss}
N 1988 1530 1980 1530 {lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -140 -20 0 0 {name=p3 lab=en}
C {opin.sym} 60 1380 0 0 {name=p4 lab=ivco}
C {opin.sym} 260 1380 0 0 {name=p5 lab=idiv}
C {opin.sym} 460 1380 0 0 {name=p6 lab=iconv}
C {opin.sym} 660 1380 0 0 {name=p7 lab=icp}
C {opin.sym} 860 1380 0 0 {name=p8 lab=iamp}
C {opin.sym} 3060 1440 0 0 {name=p9 lab=vpre}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -130 20 -150 {lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=en_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 90 20 110 {lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mstart_pull l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -130 320 -150 {lab=vdd}
C {lab_pin.sym} 320 -150 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=en_b}
T {weak, so sense wins} 290 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Mstart_sense l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=branch_a}
N 320 90 320 110 {lab=vss}
C {lab_pin.sym} 320 110 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mstart_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l18 lab=en_b}
N 520 90 520 110 {lab=vss}
C {lab_pin.sym} 520 110 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Mstart l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l21 lab=pbias}
N 720 90 720 110 {lab=vss}
C {lab_pin.sym} 720 110 0 1 {name=l23 lab=vss}
T {sized for 27 ns start at tt} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=Mpbias_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -130 1020 -150 {lab=vdd}
C {lab_pin.sym} 1020 -150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1060 -20 0 1 {name=l27 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Mcore_a l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1220 -130 1220 -150 {lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1220 -20 0 0 {name=l31 lab=branch_a}
T {unit 4u/0.5u is 5 uA} 1180 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=Mcore_b l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 2220 -130 2220 -150 {lab=vdd}
C {lab_pin.sym} 2220 -150 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2180 -100 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 2220 -20 0 0 {name=l35 lab=branch_b}
C {sg13g2_pr/pnpMPA.sym} 1200 60 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=2u m=1}
N 1160 80 1160 100 {lab=vss}
C {lab_pin.sym} 1160 100 0 0 {name=l38 lab=vss}
N 1220 90 1220 110 {lab=vss}
C {lab_pin.sym} 1220 110 0 1 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 2220 60 0 1 {name=R1 w=1u l=55.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R2/R1 sets zero tempco} 2240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 2200 180 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2u l=2u m=8}
N 2160 200 2160 220 {lab=vss}
C {lab_pin.sym} 2160 220 0 0 {name=l43 lab=vss}
N 2220 210 2220 230 {lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1480 180 0 0 {name=R2a w=0.5u l=252.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1480 210 1480 230 {lab=vss}
C {lab_pin.sym} 1480 230 0 0 {name=l46 lab=vss}
T {10 uA at 1.28 V} 1420 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 60 0 0 {name=R2b w=0.5u l=252.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2480 90 2480 110 {lab=vss}
C {lab_pin.sym} 2480 110 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 60 0 0 {name=Cbranch_a model=cparasitic C=10f spiceprefix=X}
N 1340 90 1340 110 {lab=vss}
C {lab_pin.sym} 1340 110 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2360 60 0 0 {name=Cbranch_b model=cparasitic C=10f spiceprefix=X}
N 2360 90 2360 110 {lab=vss}
C {lab_pin.sym} 2360 110 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 600 0 1 {name=Mload_d l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 720 570 720 550 {lab=vdd}
C {lab_pin.sym} 720 550 0 1 {name=l53 lab=vdd}
T {core density, no systematic offset} 560 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mload_o l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 920 570 920 550 {lab=vdd}
C {lab_pin.sym} 920 550 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=Mamp_p l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 760 0 0 {name=l62 lab=branch_b}
N 728 800 728 820 {lab=vss}
C {lab_pin.sym} 728 820 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 760 0 1 {name=Mamp_n l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 760 0 1 {name=l66 lab=branch_a}
N 912 800 912 820 {lab=vss}
C {lab_pin.sym} 912 820 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Mtail l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 820 930 820 950 {lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mtail_on l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 570 220 550 {lab=vdd}
C {lab_pin.sym} 220 550 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=en_b}
C {sg13g2_pr/rhigh.sym} 220 730 0 1 {name=Rtail w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {own bias, so no latch at high current} -160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 900 0 1 {name=Mtail_d l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 520 930 520 950 {lab=vss}
C {lab_pin.sym} 520 950 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mtail_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l84 lab=en_b}
N 320 930 320 950 {lab=vss}
C {lab_pin.sym} 320 950 0 1 {name=l85 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 620 0 1 {name=Ccomp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 1300 590 1300 570 {lab=vdd}
C {lab_pin.sym} 1300 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1400 680 0 1 {name=l88 lab=pbias}
C {sg13g2_pr/cap_cpara.sym} 1100 740 0 0 {name=Cpbias model=cparasitic C=50f spiceprefix=X}
N 1100 770 1100 790 {lab=vss}
C {lab_pin.sym} 1100 790 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=Mnbias_p l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1720 570 1720 550 {lab=vdd}
C {lab_pin.sym} 1720 550 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1680 600 0 0 {name=l92 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=Mnbias_c l=0.5u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 760 0 0 {name=l96 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=Mnbias l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 1720 930 1720 950 {lab=vss}
C {lab_pin.sym} 1720 950 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 760 0 0 {name=Mnbias_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 760 0 0 {name=l104 lab=en_b}
N 1920 790 1920 810 {lab=vss}
C {lab_pin.sym} 1920 810 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=Mvcas_p l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 570 2320 550 {lab=vdd}
C {lab_pin.sym} 2320 550 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2280 600 0 0 {name=l108 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 760 0 0 {name=Mvcas l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 790 2320 810 {lab=vss}
C {lab_pin.sym} 2320 810 0 1 {name=l113 lab=vss}
T {keeps nbias_s near 0.12 V} 2280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 760 0 0 {name=Mvcas_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 760 0 0 {name=l116 lab=en_b}
N 2520 790 2520 810 {lab=vss}
C {lab_pin.sym} 2520 810 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2600 680 0 1 {name=l118 lab=vcas}
C {sg13g2_pr/cap_cpara.sym} 2040 760 0 0 {name=Cnbias model=cparasitic C=20f spiceprefix=X}
N 2040 790 2040 810 {lab=vss}
C {lab_pin.sym} 2040 810 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2120 680 0 1 {name=l119 lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mout_vco l=0.5u w=4u ng=1 m=40 model=sg13_lv_pmos spiceprefix=X}
N 20 1270 20 1250 {lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=pbias}
T {200 uA, so that the tail filter
charges within the start-up} 0 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=Mout_div l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 220 1270 220 1250 {lab=vdd}
C {lab_pin.sym} 220 1250 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l126 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=Mout_conv l=0.5u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
N 420 1270 420 1250 {lab=vdd}
C {lab_pin.sym} 420 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l130 lab=pbias}
T {25 uA} 400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mout_cp l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 620 1270 620 1250 {lab=vdd}
C {lab_pin.sym} 620 1250 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l134 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=Mout_amp l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 820 1270 820 1250 {lab=vdd}
C {lab_pin.sym} 820 1250 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l138 lab=pbias}
T {20 uA} 800 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=Mref_p l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1270 1220 1250 {lab=vdd}
C {lab_pin.sym} 1220 1250 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1180 1300 0 0 {name=l142 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=Mreplica l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one eighth of Mfollow} 1250 1515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1500 0 1 {name=Rpre w=0.5u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 1470 1100 1450 {lab=vdd}
C {lab_pin.sym} 1100 1450 0 1 {name=l149 lab=vdd}
T {0.6 V at 20 uA} 960 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=Msink_c l=0.5u w=6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l152 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1720 0 0 {name=Msink l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1720 0 0 {name=l156 lab=nbias}
N 1220 1750 1220 1770 {lab=vss}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1460 0 0 {name=Mfollow_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1460 0 0 {name=l160 lab=en_b}
N 1500 1490 1500 1510 {lab=vss}
C {lab_pin.sym} 1500 1510 0 1 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1340 0 0 {name=Mfollow l=0.5u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l163 lab=drive_g}
N 1880 1400 1880 1420 {lab=vss}
C {lab_pin.sym} 1880 1420 0 1 {name=l166 lab=vss}
T {four replicas at 20 uA, senses vpre} 1840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1500 0 0 {name=Mquiet l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1500 0 0 {name=l168 lab=nbias}
N 1980 1530 1980 1550 {lab=vss}
C {lab_pin.sym} 1980 1550 0 1 {name=l169 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 1460 0 0 {name=Cfollow_g model=cparasitic C=10f spiceprefix=X}
N 1620 1490 1620 1510 {lab=vss}
C {lab_pin.sym} 1620 1510 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1500 0 0 {name=Cvpre model=cparasitic C=30f spiceprefix=X}
N 2100 1530 2100 1550 {lab=vss}
C {lab_pin.sym} 2100 1550 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rhigh.sym} 2960 1380 0 0 {name=Rstandby_top w=0.5u l=300u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2960 1350 2960 1330 {lab=vdd}
C {lab_pin.sym} 2960 1330 0 1 {name=l175 lab=vdd}
T {0.44 vdd, under 2 uA} 2990 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2780 1500 0 0 {name=Rstandby_bottom w=0.5u l=237u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2780 1530 2780 1550 {lab=vss}
C {lab_pin.sym} 2780 1550 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1140 0 0 {name=Mdrive_bias l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1920 1110 1920 1090 {lab=vdd}
C {lab_pin.sym} 1920 1090 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1880 1140 0 0 {name=l180 lab=pbias}
T {20 uA through Mfollow} 1880 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1140 0 0 {name=Mdrive_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 1110 2120 1090 {lab=vdd}
C {lab_pin.sym} 2120 1090 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2080 1140 0 0 {name=l184 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1140 0 0 {name=Mdrive l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2380 1110 2380 1090 {lab=vdd}
C {lab_pin.sym} 2380 1090 0 1 {name=l187 lab=vdd}
T {over 1 mA into the filter while far below} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3040 740 2 1 {name=Rdrive w=1u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 800 0 1 {name=l191 lab=drive_g}
T {loop gain about 5, so drive_g stays fast} 3060 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 600 0 0 {name=Mdrive_ref l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 570 2920 550 {lab=vdd}
C {lab_pin.sym} 2920 550 0 1 {name=l193 lab=vdd}
T {denser than Mdrive, offsets the low Vds of Mfollow} 2800 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 760 0 0 {name=Mdrive_sink l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 760 0 0 {name=l198 lab=nbias}
N 2920 790 2920 810 {lab=vss}
C {lab_pin.sym} 2920 810 0 1 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 1280 0 0 {name=Cdrive_g model=cparasitic C=10f spiceprefix=X}
N 2200 1310 2200 1330 {lab=vss}
C {lab_pin.sym} 2200 1330 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2440 1500 0 1 {name=Chold model=cap_cmim w=120u l=120u m=1 spiceprefix=X}
N 2440 1530 2440 1550 {lab=vss}
C {lab_pin.sym} 2440 1550 0 1 {name=l204 lab=vss}
T {22 pF keeps the vpre pole dominant once the switches open} 2300 1580 0 0 0.2 0.2 {}
