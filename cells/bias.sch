v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=en}
C {opin.sym} -600 -510 0 0 {name=p4 lab=ivco}
C {opin.sym} -600 -480 0 0 {name=p5 lab=idiv}
C {opin.sym} -600 -450 0 0 {name=p6 lab=iconv}
C {opin.sym} -600 -420 0 0 {name=p7 lab=icp}
C {opin.sym} -600 -390 0 0 {name=p8 lab=iamp}
C {opin.sym} -600 -360 0 0 {name=p9 lab=vpre}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -500 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 -470 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} -280 -500 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -280 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -310 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -320 -280 0 0 {name=l6 lab=en}
C {lab_pin.sym} -280 -250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 -280 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -500 0 0 {name=Mstart_pull l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -60 -500 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} -20 -470 0 1 {name=l11 lab=start}
C {lab_pin.sym} -20 -500 0 1 {name=l12 lab=vdd}
T {weak, so sense wins} 0 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -280 0 0 {name=Mstart_sense l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -310 0 1 {name=l13 lab=start}
C {lab_pin.sym} -60 -280 0 0 {name=l14 lab=branch_a}
C {lab_pin.sym} -20 -250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 -280 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -60 0 0 {name=Mstart_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 1 {name=l17 lab=start}
C {lab_pin.sym} -60 -60 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -20 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 -60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -60 0 0 {name=Mstart l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 200 -60 0 0 {name=l22 lab=start}
C {lab_pin.sym} 240 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 240 -60 0 1 {name=l24 lab=vss}
T {sized for 27 ns start at tt} 260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -500 0 0 {name=Mpbias_off l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 200 -500 0 0 {name=l26 lab=en}
C {lab_pin.sym} 240 -470 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 240 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -500 0 0 {name=Mcore_a l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 460 -500 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 500 -470 0 1 {name=l31 lab=branch_a}
C {lab_pin.sym} 500 -500 0 1 {name=l32 lab=vdd}
T {unit 4u/0.5u is 5 uA} 520 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -500 0 0 {name=Mcore_b l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 -500 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 760 -470 0 1 {name=l35 lab=branch_b}
C {lab_pin.sym} 760 -500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/pnpMPA.sym} 480 -60 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=2u m=1}
C {lab_pin.sym} 500 -90 0 1 {name=l37 lab=branch_a}
C {lab_pin.sym} 460 -60 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 740 -280 0 0 {name=R1 w=1u l=55.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -310 0 1 {name=l40 lab=branch_b}
C {lab_pin.sym} 740 -250 0 1 {name=l41 lab=emitter_b}
T {R2/R1 sets zero tempco} 780 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 740 -60 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2u l=2u m=8}
C {lab_pin.sym} 760 -90 0 1 {name=l42 lab=emitter_b}
C {lab_pin.sym} 720 -60 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 760 -30 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R2a w=0.5u l=252.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -90 0 1 {name=l45 lab=branch_a}
C {lab_pin.sym} 600 -30 0 1 {name=l46 lab=vss}
T {10 uA at 1.28 V} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -60 0 0 {name=R2b w=0.5u l=252.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -90 0 1 {name=l47 lab=branch_b}
C {lab_pin.sym} 860 -30 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 160 0 0 {name=Cbranch_a model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 130 0 1 {name=l49 lab=branch_a}
C {lab_pin.sym} 600 190 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 160 0 0 {name=Cbranch_b model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l51 lab=branch_b}
C {lab_pin.sym} 860 190 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=Mload_d l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l54 lab=mirror_d}
C {lab_pin.sym} 1020 -470 0 1 {name=l55 lab=mirror_d}
C {lab_pin.sym} 1020 -500 0 1 {name=l56 lab=vdd}
T {core density, no systematic offset} 1040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -500 0 0 {name=Mload_o l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1240 -500 0 0 {name=l58 lab=mirror_d}
C {lab_pin.sym} 1280 -470 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 1280 -500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=Mamp_p l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l61 lab=mirror_d}
C {lab_pin.sym} 980 -280 0 0 {name=l62 lab=branch_b}
C {lab_pin.sym} 1020 -250 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1020 -280 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -280 0 0 {name=Mamp_n l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -310 0 1 {name=l65 lab=pbias}
C {lab_pin.sym} 1240 -280 0 0 {name=l66 lab=branch_a}
C {lab_pin.sym} 1280 -250 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1280 -280 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=Mtail l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 980 -60 0 0 {name=l70 lab=tail_bias}
C {lab_pin.sym} 1020 -30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 -60 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -500 0 0 {name=Mtail_on l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1500 -500 0 0 {name=l74 lab=en_b}
C {lab_pin.sym} 1540 -470 0 1 {name=l75 lab=tail_top}
C {lab_pin.sym} 1540 -500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1520 -280 0 0 {name=Rtail w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -310 0 1 {name=l77 lab=tail_top}
C {lab_pin.sym} 1520 -250 0 1 {name=l78 lab=tail_bias}
T {own bias, so no latch at high current} 1560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -60 0 0 {name=Mtail_d l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -90 0 1 {name=l79 lab=tail_bias}
C {lab_pin.sym} 1240 -60 0 0 {name=l80 lab=tail_bias}
C {lab_pin.sym} 1280 -30 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1280 -60 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -60 0 0 {name=Mtail_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -90 0 1 {name=l83 lab=tail_bias}
C {lab_pin.sym} 1500 -60 0 0 {name=l84 lab=en_b}
C {lab_pin.sym} 1540 -30 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1540 -60 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 -400 0 0 {name=Ccomp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -430 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1380 -370 0 1 {name=l88 lab=pbias}
C {sg13g2_pr/cap_cpara.sym} 1380 -180 0 0 {name=Cpbias model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1380 -210 0 1 {name=l89 lab=pbias}
C {lab_pin.sym} 1380 -150 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -500 0 0 {name=Mnbias_p l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1760 -500 0 0 {name=l92 lab=pbias}
C {lab_pin.sym} 1800 -470 0 1 {name=l93 lab=nbias}
C {lab_pin.sym} 1800 -500 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -280 0 0 {name=Mnbias_c l=0.5u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -310 0 1 {name=l95 lab=nbias}
C {lab_pin.sym} 1760 -280 0 0 {name=l96 lab=vcas}
C {lab_pin.sym} 1800 -250 0 1 {name=l97 lab=nbias_s}
C {lab_pin.sym} 1800 -280 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -60 0 0 {name=Mnbias l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 1 {name=l99 lab=nbias_s}
C {lab_pin.sym} 1760 -60 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 1800 -30 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1800 -60 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 160 0 0 {name=Mnbias_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 130 0 1 {name=l103 lab=nbias}
C {lab_pin.sym} 1760 160 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 1800 190 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1800 160 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -500 0 0 {name=Mvcas_p l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -530 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2020 -500 0 0 {name=l108 lab=pbias}
C {lab_pin.sym} 2060 -470 0 1 {name=l109 lab=vcas}
C {lab_pin.sym} 2060 -500 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -280 0 0 {name=Mvcas l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -310 0 1 {name=l111 lab=vcas}
C {lab_pin.sym} 2020 -280 0 0 {name=l112 lab=vcas}
C {lab_pin.sym} 2060 -250 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2060 -280 0 1 {name=l114 lab=vss}
T {keeps nbias_s near 0.12 V} 2080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -60 0 0 {name=Mvcas_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -90 0 1 {name=l115 lab=vcas}
C {lab_pin.sym} 2020 -60 0 0 {name=l116 lab=en_b}
C {lab_pin.sym} 2060 -30 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2060 -60 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 160 0 0 {name=Cnbias model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 130 0 1 {name=l119 lab=nbias}
C {lab_pin.sym} 1900 190 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=Mout_vco l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2280 -500 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 2320 -470 0 1 {name=l123 lab=ivco}
C {lab_pin.sym} 2320 -500 0 1 {name=l124 lab=vdd}
T {50 uA} 2340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -500 0 0 {name=Mout_div l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -530 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2540 -500 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 2580 -470 0 1 {name=l127 lab=idiv}
C {lab_pin.sym} 2580 -500 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 -500 0 0 {name=Mout_conv l=0.5u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 -530 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2800 -500 0 0 {name=l130 lab=pbias}
C {lab_pin.sym} 2840 -470 0 1 {name=l131 lab=iconv}
C {lab_pin.sym} 2840 -500 0 1 {name=l132 lab=vdd}
T {25 uA} 2860 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 0 {name=Mout_cp l=0.5u w=4u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -530 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3060 -500 0 0 {name=l134 lab=pbias}
C {lab_pin.sym} 3100 -470 0 1 {name=l135 lab=icp}
C {lab_pin.sym} 3100 -500 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -500 0 0 {name=Mout_amp l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 -530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 3320 -500 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 3360 -470 0 1 {name=l139 lab=iamp}
C {lab_pin.sym} 3360 -500 0 1 {name=l140 lab=vdd}
T {20 uA} 3380 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=Mref_p l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l142 lab=pbias}
C {lab_pin.sym} 3620 -470 0 1 {name=l143 lab=follow_g}
C {lab_pin.sym} 3620 -500 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -280 0 0 {name=Mreplica l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -310 0 1 {name=l145 lab=follow_g}
C {lab_pin.sym} 3580 -280 0 0 {name=l146 lab=follow_g}
C {lab_pin.sym} 3620 -250 0 1 {name=l147 lab=vpre_ref}
C {lab_pin.sym} 3620 -280 0 1 {name=l148 lab=vss}
T {one eighth of Mfollow} 3640 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3860 -500 0 0 {name=Rpre w=0.5u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3860 -530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 3860 -470 0 1 {name=l150 lab=vpre_ref}
T {0.6 V at 20 uA} 3900 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 -280 0 0 {name=Msink_c l=0.5u w=6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -310 0 1 {name=l151 lab=vpre_ref}
C {lab_pin.sym} 3840 -280 0 0 {name=l152 lab=vcas}
C {lab_pin.sym} 3880 -250 0 1 {name=l153 lab=sink_s}
C {lab_pin.sym} 3880 -280 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 -60 0 0 {name=Msink l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -90 0 1 {name=l155 lab=sink_s}
C {lab_pin.sym} 3840 -60 0 0 {name=l156 lab=nbias}
C {lab_pin.sym} 3880 -30 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 3880 -60 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -60 0 0 {name=Mfollow_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -90 0 1 {name=l159 lab=follow_g}
C {lab_pin.sym} 3580 -60 0 0 {name=l160 lab=en_b}
C {lab_pin.sym} 3620 -30 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3620 -60 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -500 0 0 {name=Mfollow l=0.5u w=10u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -530 0 1 {name=l163 lab=drive_g}
C {lab_pin.sym} 4100 -500 0 0 {name=l164 lab=follow_g}
C {lab_pin.sym} 4140 -470 0 1 {name=l165 lab=vpre}
C {lab_pin.sym} 4140 -500 0 1 {name=l166 lab=vss}
T {four replicas at 20 uA, senses vpre} 4160 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -280 0 0 {name=Mquiet l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -310 0 1 {name=l167 lab=vpre}
C {lab_pin.sym} 4100 -280 0 0 {name=l168 lab=nbias}
C {lab_pin.sym} 4140 -250 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 4140 -280 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3720 -180 0 0 {name=Cfollow_g model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3720 -210 0 1 {name=l171 lab=follow_g}
C {lab_pin.sym} 3720 -150 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4240 -180 0 0 {name=Cvpre model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4240 -210 0 1 {name=l173 lab=vpre}
C {lab_pin.sym} 4240 -150 0 1 {name=l174 lab=vss}
C {sg13g2_pr/rhigh.sym} 4380 -500 0 0 {name=Rstandby_top w=0.5u l=300u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 -530 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 4380 -470 0 1 {name=l176 lab=vpre}
T {0.44 vdd, under 2 uA} 4420 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4380 -280 0 0 {name=Rstandby_bottom w=0.5u l=237u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4380 -310 0 1 {name=l177 lab=vpre}
C {lab_pin.sym} 4380 -250 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -720 0 0 {name=Mdrive_bias l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -750 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 4620 -720 0 0 {name=l180 lab=pbias}
C {lab_pin.sym} 4660 -690 0 1 {name=l181 lab=drive_g}
C {lab_pin.sym} 4660 -720 0 1 {name=l182 lab=vdd}
T {20 uA through Mfollow} 4680 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -500 0 0 {name=Mdrive_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -530 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 4620 -500 0 0 {name=l184 lab=en}
C {lab_pin.sym} 4660 -470 0 1 {name=l185 lab=drive_g}
C {lab_pin.sym} 4660 -500 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -500 0 0 {name=Mdrive l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -530 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 4880 -500 0 0 {name=l188 lab=drive_g}
C {lab_pin.sym} 4920 -470 0 1 {name=l189 lab=vpre}
C {lab_pin.sym} 4920 -500 0 1 {name=l190 lab=vdd}
T {over 1 mA into the filter while far below} 4940 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4640 -280 0 0 {name=Rdrive w=1u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4640 -310 0 1 {name=l191 lab=drive_g}
C {lab_pin.sym} 4640 -250 0 1 {name=l192 lab=drive_ref}
T {loop gain about 5, so drive_g stays fast} 4680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -280 0 0 {name=Mdrive_ref l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -310 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4880 -280 0 0 {name=l194 lab=drive_ref}
C {lab_pin.sym} 4920 -250 0 1 {name=l195 lab=drive_ref}
C {lab_pin.sym} 4920 -280 0 1 {name=l196 lab=vdd}
T {denser than Mdrive, offsets the low Vds of Mfollow} 4940 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 -60 0 0 {name=Mdrive_sink l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -90 0 1 {name=l197 lab=drive_ref}
C {lab_pin.sym} 4880 -60 0 0 {name=l198 lab=nbias}
C {lab_pin.sym} 4920 -30 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4920 -60 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4640 -60 0 0 {name=Cdrive_g model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4640 -90 0 1 {name=l201 lab=drive_g}
C {lab_pin.sym} 4640 -30 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5160 -280 0 0 {name=Chold model=cap_cmim w=120u l=120u m=1 spiceprefix=X}
C {lab_pin.sym} 5160 -310 0 1 {name=l203 lab=vpre}
C {lab_pin.sym} 5160 -250 0 1 {name=l204 lab=vss}
T {22 pF keeps the vpre pole dominant once the switches open} 5200 -330 0 0 0.2 0.2 {}
