v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -1100 -260 0 0 {name=p3 lab=up}
C {ipin.sym} -1100 -230 0 0 {name=p4 lab=upb}
C {ipin.sym} -1100 -200 0 0 {name=p5 lab=dn}
C {ipin.sym} -1100 -170 0 0 {name=p6 lab=dnb}
C {ipin.sym} -1100 -140 0 0 {name=p7 lab=start}
C {ipin.sym} -1000 200 0 0 {name=p8 lab=icp}
C {ipin.sym} -1400 1220 0 0 {name=p9 lab=iamp}
C {iopin.sym} 920 200 0 0 {name=p10 lab=vpre}
C {iopin.sym} 720 -40 0 0 {name=p11 lab=vcp}
C {iopin.sym} 1120 -40 0 0 {name=p12 lab=vc2}
N -1100 -400 -740 -400 {}
N -740 -400 -580 -400 {}
N -580 -400 100 -400 {}
N 100 -400 580 -400 {}
N -1100 400 -900 400 {}
N -900 400 -740 400 {}
N -740 400 -580 400 {}
N -580 400 100 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 320 0 1 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -900 320 -900 350 {}
N -900 350 -900 400 {}
N -900 290 -900 250 {}
N -900 250 -820 250 {}
N -820 250 -820 320 {}
N -860 320 -820 320 {}
N -820 320 -780 320 {}
N -900 250 -900 200 {}
N -900 200 -1000 200 {}
T {50 uA reference,
1/10 of the down source} -1000 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 320 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -740 320 -740 350 {}
N -740 350 -740 400 {}
N -740 290 -740 0 {}
N -740 0 -740 -260 {}
N -740 0 -700 0 {}
C {lab_pin.sym} -700 0 0 1 {name=l1 lab=pref}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -320 0 1 {name=M3 l=1u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N -740 -350 -740 -400 {}
N -740 -320 -740 -350 {}
N -740 -290 -740 -260 {}
N -740 -260 -680 -260 {}
N -680 -260 -680 -320 {}
N -700 -320 -680 -320 {}
N -680 -320 -620 -320 {}
T {sets pref at start-up,
the replica loop trims it} -820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -320 0 0 {name=M16 l=1u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N -580 -350 -580 -400 {}
N -580 -320 -580 -350 {}
N -580 -290 -580 -190 {}
T {1/10 of the up source} -620 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -160 0 0 {name=M17 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -160 0 0 {name=l2 lab=vss}
N -580 -160 -572 -160 {}
N -572 -160 -572 -110 {}
N -572 -110 -540 -110 {}
C {lab_pin.sym} -540 -110 0 1 {name=l3 lab=vdd}
N -580 -130 -580 0 {}
N -580 0 -580 130 {}
T {1/10 of the
up switch} -500 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 160 0 0 {name=l4 lab=vdd}
N -580 160 -572 160 {}
N -572 160 -572 210 {}
N -572 210 -550 210 {}
C {lab_pin.sym} -550 210 0 1 {name=l5 lab=vss}
N -580 190 -580 290 {}
T {1/10 of the
down switch} -500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 320 0 0 {name=M19 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 320 0 0 {name=l6 lab=icp}
N -580 320 -580 350 {}
N -580 350 -580 400 {}
T {1/10 of the down source} -640 415 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 80 0 0 {name=R2 w=0.5u l=15u m=1 b=0 model=rppd body=vss spiceprefix=X}
N -580 0 -490 0 {}
N -490 0 -440 0 {}
N -440 0 -400 0 {}
N -400 0 -400 50 {}
C {lab_wire.sym} -440 0 0 0 {name=l7 lab=replica}
T {7.5 k, zero near
the pref pole} -280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 200 0 1 {name=C5 w=63u l=63u m=1 model=cap_cmim spiceprefix=X}
N -400 110 -400 170 {}
N -400 230 -400 260 {}
C {lab_pin.sym} -400 260 0 0 {name=l8 lab=idle}
T {6 pF to idle, which follows vcp,
so that a ramp on vcp draws
no replica current} -280 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -320 0 0 {name=M4 l=1u w=1200u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -320 0 0 {name=l9 lab=pref}
N 100 -350 100 -400 {}
N 100 -320 100 -350 {}
N 100 -290 100 -250 {}
T {up source, 0.5 mA} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 320 0 0 {name=M5 l=4u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 320 0 0 {name=l10 lab=icp}
N 100 320 100 350 {}
N 100 350 100 400 {}
N 100 250 100 290 {}
T {down source, 0.5 mA} 60 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -160 0 0 {name=M6 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -160 0 0 {name=l11 lab=up}
N 0 -160 8 -160 {}
N 8 -160 8 -110 {}
N 8 -110 40 -110 {}
C {lab_pin.sym} 40 -110 0 1 {name=l12 lab=vdd}
N 0 -190 0 -250 {}
N 0 -250 100 -250 {}
N 100 -250 200 -250 {}
N 200 -250 200 -190 {}
N 0 -130 0 0 {}
N 0 0 0 130 {}
N 0 0 -40 0 {}
N -40 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l13 lab=idle}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -160 0 1 {name=M7 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -160 0 1 {name=l14 lab=upb}
N 200 -160 192 -160 {}
N 192 -160 192 -110 {}
N 192 -110 160 -110 {}
C {lab_pin.sym} 160 -110 0 0 {name=l15 lab=vdd}
N 200 -130 200 0 {}
N 200 0 200 130 {}
T {fingers as in
the replica switch} 250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M8 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 160 0 0 {name=l16 lab=dnb}
N 0 160 8 160 {}
N 8 160 8 210 {}
N 8 210 40 210 {}
C {lab_pin.sym} 40 210 0 1 {name=l17 lab=vss}
N 0 190 0 250 {}
N 0 250 100 250 {}
N 100 250 200 250 {}
N 200 250 200 190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 1 {name=M9 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 160 0 1 {name=l18 lab=dn}
N 200 160 192 160 {}
N 192 160 192 210 {}
N 192 210 160 210 {}
C {lab_pin.sym} 160 210 0 0 {name=l19 lab=vss}
T {fingers as in
the replica switch} 250 185 0 0 0.2 0.2 {}
C {code_shown.sym} -380 480 0 0 {name=s1 only_toplevel=false value="xamp vdd vss vcp idle iamp cp_amp"}
C {sg13g2_pr/cap_cpara.sym} 300 60 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
N 200 0 300 0 {}
N 300 0 300 30 {}
C {lab_pin.sym} 300 90 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 60 0 1 {name=C2 model=cparasitic C=30f spiceprefix=X}
N -40 0 -40 30 {}
C {lab_pin.sym} -40 90 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -220 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
N 200 -250 280 -250 {}
C {lab_pin.sym} 280 -190 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 280 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
N 200 250 260 250 {}
C {lab_pin.sym} 260 310 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -490 60 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
N -490 0 -490 30 {}
C {lab_pin.sym} -490 90 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -320 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 580 -350 580 -400 {}
N 580 -320 580 -350 {}
N 580 -290 580 -260 {}
N 580 -260 580 -230 {}
N 580 -260 660 -260 {}
C {lab_pin.sym} 660 -260 0 1 {name=l25 lab=startb}
N 540 -320 520 -320 {}
N 520 -320 520 -260 {}
N 520 -260 520 -200 {}
N 520 -200 540 -200 {}
N 440 -260 520 -260 {}
C {lab_pin.sym} 440 -260 0 0 {name=l26 lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -200 580 -170 {}
N 580 -170 580 -150 {}
C {lab_pin.sym} 580 -150 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 0 {name=l28 lab=startb}
N 400 0 620 0 {}
N 620 0 620 30 {}
N 620 60 628 60 {}
N 628 60 628 110 {}
N 628 110 660 110 {}
C {lab_pin.sym} 660 110 0 1 {name=l29 lab=vss}
N 620 90 620 160 {}
N 620 160 820 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 2 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 60 0 1 {name=l30 lab=start}
N 620 0 720 0 {}
N 720 0 820 0 {}
N 720 0 720 -40 {}
N 820 0 820 30 {}
N 820 60 812 60 {}
N 812 60 812 110 {}
N 812 110 780 110 {}
C {lab_pin.sym} 780 110 0 0 {name=l31 lab=vdd}
N 820 90 820 160 {}
N 820 160 920 160 {}
N 920 160 920 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M14 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l32 lab=startb}
N 1020 0 1020 30 {}
N 1020 0 1120 0 {}
N 1120 0 1220 0 {}
N 1120 0 1120 -40 {}
N 1020 60 1028 60 {}
N 1028 60 1028 110 {}
N 1028 110 1060 110 {}
C {lab_pin.sym} 1060 110 0 1 {name=l33 lab=vss}
N 920 160 1020 160 {}
N 1020 160 1020 90 {}
T {precharges 98 pF from 0 V within 100 ns of en} 1020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 60 2 0 {name=M15 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 60 0 1 {name=l34 lab=start}
N 1220 0 1220 30 {}
N 1220 60 1212 60 {}
N 1212 60 1212 110 {}
N 1212 110 1180 110 {}
C {lab_pin.sym} 1180 110 0 0 {name=l35 lab=vdd}
N 1020 160 1220 160 {}
N 1220 160 1220 90 {}
C {sg13g2_pr/rppd.sym} 400 140 0 0 {name=R1 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
N 300 0 400 0 {}
N 400 0 400 110 {}
N 400 170 400 200 {}
N 400 200 400 230 {}
N 400 200 460 200 {}
C {lab_pin.sym} 460 200 0 1 {name=l36 lab=vcp_filtered}
T {20 k and 1 pF keep the replica
loop out of the buffer loop} 420 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 260 0 1 {name=C7 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -1400 600 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -1400 1300 0 0 {name=l39 lab=vss}
N -1400 600 -1300 600 {}
N -1300 600 -740 600 {}
N -740 600 -380 600 {}
N -380 600 -220 600 {}
N -220 600 20 600 {}
N 20 600 180 600 {}
N -1400 1300 -1300 1300 {}
N -1300 1300 -1000 1300 {}
N -1000 1300 -840 1300 {}
N -840 1300 -640 1300 {}
N -640 1300 -480 1300 {}
N -480 1300 -100 1300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1220 0 0 {name=M20 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 1220 0 0 {name=l40 lab=iamp}
N -100 1220 -100 1250 {}
N -100 1250 -100 1300 {}
N -100 1110 -100 1190 {}
T {5 uA nmos pair tail} -160 1315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1040 0 0 {name=M21 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 1040 0 0 {name=l41 lab=vcp_filtered}
N -220 1040 -212 1040 {}
N -212 1040 -212 1090 {}
N -212 1090 -180 1090 {}
C {lab_pin.sym} -180 1090 0 1 {name=l42 lab=vss}
N -220 1070 -220 1110 {}
N -220 1110 -100 1110 {}
N -100 1110 20 1110 {}
N 20 1110 20 1070 {}
N -220 780 -220 1010 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1040 0 1 {name=M22 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1040 0 1 {name=l43 lab=replica}
N 20 1040 12 1040 {}
N 12 1040 12 1090 {}
N 12 1090 -20 1090 {}
C {lab_pin.sym} -20 1090 0 0 {name=l44 lab=vss}
N 20 780 20 880 {}
N 20 880 20 1010 {}
N 20 880 60 880 {}
C {lab_pin.sym} 60 880 0 1 {name=l45 lab=sum_up}
T {weak inversion} 70 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 720 0 0 {name=M34 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 690 -220 600 {}
N -220 720 -220 690 {}
N -220 750 -220 780 {}
N -220 780 -280 780 {}
N -280 780 -280 720 {}
N -260 720 -280 720 {}
N -280 720 -340 720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 720 0 1 {name=M35 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 690 -380 600 {}
N -380 720 -380 690 {}
N -380 750 -380 790 {}
C {lab_pin.sym} -380 790 0 0 {name=l46 lab=sum_down}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 720 0 1 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 690 20 600 {}
N 20 720 20 690 {}
N 20 750 20 780 {}
N 20 780 80 780 {}
N 80 780 80 720 {}
N 60 720 80 720 {}
N 80 720 140 720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 720 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 690 180 600 {}
N 180 720 180 690 {}
N 180 750 180 790 {}
C {lab_pin.sym} 180 790 0 1 {name=l47 lab=pref}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 1220 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1400 1220 -1340 1220 {}
N -1300 1220 -1300 1250 {}
N -1300 1250 -1300 1300 {}
N -1300 740 -1300 1190 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 680 0 1 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1300 650 -1300 600 {}
N -1300 680 -1300 650 {}
N -1300 710 -1300 740 {}
N -1300 740 -1240 740 {}
N -1240 740 -1240 680 {}
N -1260 680 -1240 680 {}
N -1240 680 -780 680 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 680 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -740 650 -740 600 {}
N -740 680 -740 650 {}
N -740 710 -740 770 {}
T {5 uA pmos pair tail} -800 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 840 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 840 0 0 {name=l48 lab=replica}
N -840 840 -832 840 {}
N -832 840 -832 890 {}
N -832 890 -800 890 {}
C {lab_pin.sym} -800 890 0 1 {name=l49 lab=vdd}
N -840 810 -840 770 {}
N -840 770 -740 770 {}
N -740 770 -640 770 {}
N -640 770 -640 810 {}
N -840 870 -840 1000 {}
N -840 1000 -840 1160 {}
N -840 1000 -800 1000 {}
C {lab_pin.sym} -800 1000 0 1 {name=l50 lab=sum_down}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 840 0 1 {name=M29 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -600 840 0 1 {name=l51 lab=vcp_filtered}
N -640 840 -648 840 {}
N -648 840 -648 890 {}
N -648 890 -680 890 {}
C {lab_pin.sym} -680 890 0 0 {name=l52 lab=vdd}
N -640 870 -640 1160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 1220 0 0 {name=M30 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -840 1220 -840 1250 {}
N -840 1250 -840 1300 {}
N -840 1160 -840 1190 {}
N -840 1160 -900 1160 {}
N -900 1160 -900 1220 {}
N -880 1220 -900 1220 {}
N -900 1220 -960 1220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 1220 0 1 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 1220 -1000 1250 {}
N -1000 1250 -1000 1300 {}
N -1000 1190 -1000 1150 {}
C {lab_pin.sym} -1000 1150 0 0 {name=l53 lab=pref}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 1220 0 1 {name=M32 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -640 1220 -640 1250 {}
N -640 1250 -640 1300 {}
N -640 1160 -640 1190 {}
N -640 1160 -580 1160 {}
N -580 1160 -580 1220 {}
N -600 1220 -580 1220 {}
N -580 1220 -520 1220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1220 0 0 {name=M33 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -480 1220 -480 1250 {}
N -480 1250 -480 1300 {}
N -480 1190 -480 1150 {}
C {lab_pin.sym} -480 1150 0 1 {name=l54 lab=sum_up}
