v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=start}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=icp}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=iamp}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=vpre}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=vcp}
C {iopin.sym} -600 -270 0 0 {name=p12 lab=vc2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l1 lab=icp}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=icp}
C {lab_pin.sym} -380 330 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 300 0 1 {name=l4 lab=vss}
T {50 uA reference, 1/10 of the down source} -360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 1 {name=l5 lab=pref}
C {lab_pin.sym} -270 300 0 0 {name=l6 lab=icp}
C {lab_pin.sym} -230 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -230 300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M3 l=1u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -270 -300 0 0 {name=l10 lab=pref}
C {lab_pin.sym} -230 -270 0 1 {name=l11 lab=pref}
C {lab_pin.sym} -230 -300 0 1 {name=l12 lab=vdd}
T {sets pref at start-up, the replica loop trims it} -210 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -300 0 0 {name=M16 l=1u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -70 -300 0 0 {name=l14 lab=pref}
C {lab_pin.sym} -30 -270 0 1 {name=l15 lab=replica_p}
C {lab_pin.sym} -30 -300 0 1 {name=l16 lab=vdd}
T {1/10 of the up source} -10 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -150 0 0 {name=M17 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -30 -180 0 1 {name=l17 lab=replica_p}
C {lab_pin.sym} -70 -150 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -30 -120 0 1 {name=l19 lab=replica}
C {lab_pin.sym} -30 -150 0 1 {name=l20 lab=vdd}
T {1/10 of the up switch} -10 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 150 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 120 0 1 {name=l21 lab=replica}
C {lab_pin.sym} -70 150 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -30 180 0 1 {name=l23 lab=replica_n}
C {lab_pin.sym} -30 150 0 1 {name=l24 lab=vss}
T {1/10 of the down switch} -10 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 300 0 0 {name=M19 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -30 270 0 1 {name=l25 lab=replica_n}
C {lab_pin.sym} -70 300 0 0 {name=l26 lab=icp}
C {lab_pin.sym} -30 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -30 300 0 1 {name=l28 lab=vss}
T {1/10 of the down source} -10 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 50 -60 0 0 {name=R2 w=0.5u l=15u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 50 -90 0 1 {name=l29 lab=replica}
C {lab_pin.sym} 50 -30 0 1 {name=l30 lab=replica_z}
T {7.5 k, zero near the pref pole} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 60 0 0 {name=C5 w=63u l=63u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 50 30 0 1 {name=l31 lab=replica_z}
C {lab_pin.sym} 50 90 0 1 {name=l32 lab=idle}
T {6 pF to idle, which follows vcp, so that a ramp on vcp draws no replica current} 90 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=M4 l=1u w=1200u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 330 -300 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 370 -270 0 1 {name=l35 lab=psrc}
C {lab_pin.sym} 370 -300 0 1 {name=l36 lab=vdd}
T {up source, 0.5 mA} 390 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=M5 l=4u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 270 0 1 {name=l37 lab=nsrc}
C {lab_pin.sym} 330 300 0 0 {name=l38 lab=icp}
C {lab_pin.sym} 370 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 370 300 0 1 {name=l40 lab=vss}
T {down source, 0.5 mA} 390 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=M6 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 1 {name=l41 lab=psrc}
C {lab_pin.sym} 230 -150 0 0 {name=l42 lab=up}
C {lab_pin.sym} 270 -120 0 1 {name=l43 lab=idle}
C {lab_pin.sym} 270 -150 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=M7 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 1 {name=l45 lab=psrc}
C {lab_pin.sym} 430 -150 0 0 {name=l46 lab=upb}
C {lab_pin.sym} 470 -120 0 1 {name=l47 lab=vcp}
C {lab_pin.sym} 470 -150 0 1 {name=l48 lab=vdd}
T {fingers as in the replica switch} 490 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=M8 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 120 0 1 {name=l49 lab=idle}
C {lab_pin.sym} 230 150 0 0 {name=l50 lab=dnb}
C {lab_pin.sym} 270 180 0 1 {name=l51 lab=nsrc}
C {lab_pin.sym} 270 150 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 150 0 0 {name=M9 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 120 0 1 {name=l53 lab=vcp}
C {lab_pin.sym} 430 150 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 470 180 0 1 {name=l55 lab=nsrc}
C {lab_pin.sym} 470 150 0 1 {name=l56 lab=vss}
T {fingers as in the replica switch} 490 100 0 0 0.2 0.2 {}
C {code_shown.sym} 250 450 0 0 {name=s1 only_toplevel=false value="xamp vdd vss vcp idle iamp cp_amp"}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 600 30 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l59 lab=idle}
C {lab_pin.sym} 700 30 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l61 lab=psrc}
C {lab_pin.sym} 600 -270 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l63 lab=nsrc}
C {lab_pin.sym} 600 330 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 150 -30 0 1 {name=l65 lab=replica}
C {lab_pin.sym} 150 30 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l68 lab=start}
C {lab_pin.sym} 920 -170 0 1 {name=l69 lab=startb}
C {lab_pin.sym} 920 -200 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l71 lab=startb}
C {lab_pin.sym} 880 200 0 0 {name=l72 lab=start}
C {lab_pin.sym} 920 230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 1080 150 0 0 {name=l76 lab=startb}
C {lab_pin.sym} 1120 180 0 1 {name=l77 lab=vpre}
C {lab_pin.sym} 1120 150 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l79 lab=vpre}
C {lab_pin.sym} 1080 -150 0 0 {name=l80 lab=start}
C {lab_pin.sym} 1120 -120 0 1 {name=l81 lab=vcp}
C {lab_pin.sym} 1120 -150 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M14 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l83 lab=vc2}
C {lab_pin.sym} 1280 150 0 0 {name=l84 lab=startb}
C {lab_pin.sym} 1320 180 0 1 {name=l85 lab=vpre}
C {lab_pin.sym} 1320 150 0 1 {name=l86 lab=vss}
T {precharges 98 pF from 0 V within 100 ns of en} 1340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M15 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l87 lab=vpre}
C {lab_pin.sym} 1280 -150 0 0 {name=l88 lab=start}
C {lab_pin.sym} 1320 -120 0 1 {name=l89 lab=vc2}
C {lab_pin.sym} 1320 -150 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/rppd.sym} -1250 700 0 0 {name=R1 w=0.5u l=38u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} -1250 670 0 1 {name=l91 lab=vcp}
C {lab_pin.sym} -1250 730 0 1 {name=l92 lab=vcp_filtered}
T {20 k and 1 pF keep the replica loop out of the buffer loop} -1210 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1150 850 0 0 {name=C7 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -1150 820 0 1 {name=l93 lab=vcp_filtered}
C {lab_pin.sym} -1150 880 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1000 0 0 {name=M20 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 970 0 1 {name=l95 lab=ntail}
C {lab_pin.sym} -920 1000 0 0 {name=l96 lab=iamp}
C {lab_pin.sym} -880 1030 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -880 1000 0 1 {name=l98 lab=vss}
T {5 uA nmos pair tail} -860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 850 0 0 {name=M21 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 820 0 1 {name=l99 lab=nfold}
C {lab_pin.sym} -1020 850 0 0 {name=l100 lab=vcp_filtered}
C {lab_pin.sym} -980 880 0 1 {name=l101 lab=ntail}
C {lab_pin.sym} -980 850 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 850 0 0 {name=M22 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 820 0 1 {name=l103 lab=sum_up}
C {lab_pin.sym} -820 850 0 0 {name=l104 lab=replica}
C {lab_pin.sym} -780 880 0 1 {name=l105 lab=ntail}
C {lab_pin.sym} -780 850 0 1 {name=l106 lab=vss}
T {weak inversion} -760 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 600 0 0 {name=M34 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -1020 600 0 0 {name=l108 lab=nfold}
C {lab_pin.sym} -980 630 0 1 {name=l109 lab=nfold}
C {lab_pin.sym} -980 600 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 500 0 0 {name=M35 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1130 470 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -1170 500 0 0 {name=l112 lab=nfold}
C {lab_pin.sym} -1130 530 0 1 {name=l113 lab=sum_down}
C {lab_pin.sym} -1130 500 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 600 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -820 600 0 0 {name=l116 lab=sum_up}
C {lab_pin.sym} -780 630 0 1 {name=l117 lab=sum_up}
C {lab_pin.sym} -780 600 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -650 600 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -630 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -670 600 0 0 {name=l120 lab=sum_up}
C {lab_pin.sym} -630 630 0 1 {name=l121 lab=pref}
C {lab_pin.sym} -630 600 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1000 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 970 0 1 {name=l123 lab=pbias}
C {lab_pin.sym} -520 1000 0 0 {name=l124 lab=iamp}
C {lab_pin.sym} -480 1030 0 1 {name=l125 lab=vss}
C {lab_pin.sym} -480 1000 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 600 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -520 600 0 0 {name=l128 lab=pbias}
C {lab_pin.sym} -480 630 0 1 {name=l129 lab=pbias}
C {lab_pin.sym} -480 600 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 600 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -370 600 0 0 {name=l132 lab=pbias}
C {lab_pin.sym} -330 630 0 1 {name=l133 lab=ptail}
C {lab_pin.sym} -330 600 0 1 {name=l134 lab=vdd}
T {5 uA pmos pair tail} -310 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 750 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l135 lab=ptail}
C {lab_pin.sym} -420 750 0 0 {name=l136 lab=replica}
C {lab_pin.sym} -380 780 0 1 {name=l137 lab=sum_down}
C {lab_pin.sym} -380 750 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 750 0 0 {name=M29 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 720 0 1 {name=l139 lab=ptail}
C {lab_pin.sym} -270 750 0 0 {name=l140 lab=vcp_filtered}
C {lab_pin.sym} -230 780 0 1 {name=l141 lab=pfold}
C {lab_pin.sym} -230 750 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1000 0 0 {name=M30 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l143 lab=sum_down}
C {lab_pin.sym} -420 1000 0 0 {name=l144 lab=sum_down}
C {lab_pin.sym} -380 1030 0 1 {name=l145 lab=vss}
C {lab_pin.sym} -380 1000 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1150 0 0 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1120 0 1 {name=l147 lab=pref}
C {lab_pin.sym} -320 1150 0 0 {name=l148 lab=sum_down}
C {lab_pin.sym} -280 1180 0 1 {name=l149 lab=vss}
C {lab_pin.sym} -280 1150 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 1000 0 0 {name=M32 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 970 0 1 {name=l151 lab=pfold}
C {lab_pin.sym} -270 1000 0 0 {name=l152 lab=pfold}
C {lab_pin.sym} -230 1030 0 1 {name=l153 lab=vss}
C {lab_pin.sym} -230 1000 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 1150 0 0 {name=M33 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 1120 0 1 {name=l155 lab=sum_up}
C {lab_pin.sym} -170 1150 0 0 {name=l156 lab=pfold}
C {lab_pin.sym} -130 1180 0 1 {name=l157 lab=vss}
C {lab_pin.sym} -130 1150 0 1 {name=l158 lab=vss}
