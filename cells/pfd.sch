v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=start}
C {opin.sym} -400 -150 0 0 {name=p6 lab=up}
C {opin.sym} -400 -120 0 0 {name=p7 lab=upb}
C {opin.sym} -400 -90 0 0 {name=p8 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p9 lab=dnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ref_n}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=ref_n}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {input buffer, light load on the source} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=ref_n}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=up_edge}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l14 lab=up_n}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=up_edge}
C {lab_pin.sym} 320 -60 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=up_edge}
C {lab_pin.sym} 180 60 0 0 {name=l18 lab=ref_n}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=up_edge_stack1}
C {lab_pin.sym} 220 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l21 lab=up_edge_stack1}
C {lab_pin.sym} 180 160 0 0 {name=l22 lab=up_n}
C {lab_pin.sym} 220 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 160 0 1 {name=l24 lab=vss}
T {series nmos twice the inverter's} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l26 lab=up_edge}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=up_latch}
C {lab_pin.sym} 520 -60 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l30 lab=up_latch_n}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=up_latch}
C {lab_pin.sym} 620 -60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l33 lab=up_latch}
C {lab_pin.sym} 480 60 0 0 {name=l34 lab=up_edge}
C {lab_pin.sym} 520 90 0 1 {name=l35 lab=up_latch_stack1}
C {lab_pin.sym} 520 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l37 lab=up_latch_stack1}
C {lab_pin.sym} 480 160 0 0 {name=l38 lab=up_latch_n}
C {lab_pin.sym} 520 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l42 lab=up_latch}
C {lab_pin.sym} 820 -30 0 1 {name=l43 lab=up_latch_n}
C {lab_pin.sym} 820 -60 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l46 lab=reset_n}
C {lab_pin.sym} 920 -30 0 1 {name=l47 lab=up_latch_n}
C {lab_pin.sym} 920 -60 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l49 lab=up_latch_n}
C {lab_pin.sym} 780 60 0 0 {name=l50 lab=up_latch}
C {lab_pin.sym} 820 90 0 1 {name=l51 lab=up_latch_n_stack1}
C {lab_pin.sym} 820 60 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l53 lab=up_latch_n_stack1}
C {lab_pin.sym} 780 160 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 820 190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l58 lab=up_edge}
C {lab_pin.sym} 1120 -30 0 1 {name=l59 lab=up_n}
C {lab_pin.sym} 1120 -60 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l62 lab=up_latch}
C {lab_pin.sym} 1220 -30 0 1 {name=l63 lab=up_n}
C {lab_pin.sym} 1220 -60 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=M17 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 -60 0 0 {name=l66 lab=reset_n}
C {lab_pin.sym} 1320 -30 0 1 {name=l67 lab=up_n}
C {lab_pin.sym} 1320 -60 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l69 lab=up_n}
C {lab_pin.sym} 1080 60 0 0 {name=l70 lab=up_edge}
C {lab_pin.sym} 1120 90 0 1 {name=l71 lab=up_n_stack1}
C {lab_pin.sym} 1120 60 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l73 lab=up_n_stack1}
C {lab_pin.sym} 1080 160 0 0 {name=l74 lab=up_latch}
C {lab_pin.sym} 1120 190 0 1 {name=l75 lab=up_n_stack2}
C {lab_pin.sym} 1120 160 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l77 lab=up_n_stack2}
C {lab_pin.sym} 1080 260 0 0 {name=l78 lab=reset_n}
C {lab_pin.sym} 1120 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l80 lab=vss}
T {wide pmos for a fast reset edge} 1340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=M21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 -60 0 0 {name=l82 lab=up_n}
C {lab_pin.sym} 1520 -30 0 1 {name=l83 lab=up_pre}
C {lab_pin.sym} 1520 -60 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=M22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l85 lab=up_pre}
C {lab_pin.sym} 1480 60 0 0 {name=l86 lab=up_n}
C {lab_pin.sym} 1520 90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 60 0 1 {name=l88 lab=vss}
T {drives the pump switch} 1540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -60 0 0 {name=M23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l89 lab=up_pre}
C {lab_pin.sym} 1680 -60 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1720 -30 0 1 {name=l91 lab=up}
C {lab_pin.sym} 1720 -60 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=M24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l93 lab=up}
C {lab_pin.sym} 1680 60 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1720 90 0 1 {name=l95 lab=up_pre}
C {lab_pin.sym} 1720 60 0 1 {name=l96 lab=vss}
T {matches the second inverter} 1740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -60 0 0 {name=M25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1880 -60 0 0 {name=l98 lab=up_n}
C {lab_pin.sym} 1920 -30 0 1 {name=l99 lab=up_buf}
C {lab_pin.sym} 1920 -60 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 1 {name=l101 lab=up_buf}
C {lab_pin.sym} 1880 60 0 0 {name=l102 lab=up_n}
C {lab_pin.sym} 1920 90 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1920 60 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=M27 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -90 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2080 -60 0 0 {name=l106 lab=up_buf}
C {lab_pin.sym} 2120 -30 0 1 {name=l107 lab=upb}
C {lab_pin.sym} 2120 -60 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=M28 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l109 lab=upb}
C {lab_pin.sym} 2080 60 0 0 {name=l110 lab=up_buf}
C {lab_pin.sym} 2120 90 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2120 60 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l113 lab=up}
C {lab_pin.sym} 2300 30 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l115 lab=upb}
C {lab_pin.sym} 2400 30 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l118 lab=fb}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=fb_n}
C {lab_pin.sym} 20 940 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=fb_n}
C {lab_pin.sym} -20 1060 0 0 {name=l122 lab=fb}
C {lab_pin.sym} 20 1090 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=M31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 180 940 0 0 {name=l126 lab=fb_n}
C {lab_pin.sym} 220 970 0 1 {name=l127 lab=dn_edge}
C {lab_pin.sym} 220 940 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 940 0 0 {name=M32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 280 940 0 0 {name=l130 lab=dn_n}
C {lab_pin.sym} 320 970 0 1 {name=l131 lab=dn_edge}
C {lab_pin.sym} 320 940 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l133 lab=dn_edge}
C {lab_pin.sym} 180 1060 0 0 {name=l134 lab=fb_n}
C {lab_pin.sym} 220 1090 0 1 {name=l135 lab=dn_edge_stack1}
C {lab_pin.sym} 220 1060 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=M34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l137 lab=dn_edge_stack1}
C {lab_pin.sym} 180 1160 0 0 {name=l138 lab=dn_n}
C {lab_pin.sym} 220 1190 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 220 1160 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 940 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 480 940 0 0 {name=l142 lab=dn_edge}
C {lab_pin.sym} 520 970 0 1 {name=l143 lab=dn_latch}
C {lab_pin.sym} 520 940 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 940 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 910 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 580 940 0 0 {name=l146 lab=dn_latch_n}
C {lab_pin.sym} 620 970 0 1 {name=l147 lab=dn_latch}
C {lab_pin.sym} 620 940 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1060 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l149 lab=dn_latch}
C {lab_pin.sym} 480 1060 0 0 {name=l150 lab=dn_edge}
C {lab_pin.sym} 520 1090 0 1 {name=l151 lab=dn_latch_stack1}
C {lab_pin.sym} 520 1060 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=M38 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l153 lab=dn_latch_stack1}
C {lab_pin.sym} 480 1160 0 0 {name=l154 lab=dn_latch_n}
C {lab_pin.sym} 520 1190 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 520 1160 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 940 0 0 {name=M39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 780 940 0 0 {name=l158 lab=dn_latch}
C {lab_pin.sym} 820 970 0 1 {name=l159 lab=dn_latch_n}
C {lab_pin.sym} 820 940 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=M40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 910 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 880 940 0 0 {name=l162 lab=reset_n}
C {lab_pin.sym} 920 970 0 1 {name=l163 lab=dn_latch_n}
C {lab_pin.sym} 920 940 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1060 0 0 {name=M41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l165 lab=dn_latch_n}
C {lab_pin.sym} 780 1060 0 0 {name=l166 lab=dn_latch}
C {lab_pin.sym} 820 1090 0 1 {name=l167 lab=dn_latch_n_stack1}
C {lab_pin.sym} 820 1060 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1160 0 0 {name=M42 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1130 0 1 {name=l169 lab=dn_latch_n_stack1}
C {lab_pin.sym} 780 1160 0 0 {name=l170 lab=reset_n}
C {lab_pin.sym} 820 1190 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 820 1160 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 940 0 0 {name=M43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 910 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1080 940 0 0 {name=l174 lab=dn_edge}
C {lab_pin.sym} 1120 970 0 1 {name=l175 lab=dn_n}
C {lab_pin.sym} 1120 940 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 940 0 0 {name=M44 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 940 0 0 {name=l178 lab=dn_latch}
C {lab_pin.sym} 1220 970 0 1 {name=l179 lab=dn_n}
C {lab_pin.sym} 1220 940 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 940 0 0 {name=M45 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1280 940 0 0 {name=l182 lab=reset_n}
C {lab_pin.sym} 1320 970 0 1 {name=l183 lab=dn_n}
C {lab_pin.sym} 1320 940 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l185 lab=dn_n}
C {lab_pin.sym} 1080 1060 0 0 {name=l186 lab=dn_edge}
C {lab_pin.sym} 1120 1090 0 1 {name=l187 lab=dn_n_stack1}
C {lab_pin.sym} 1120 1060 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l189 lab=dn_n_stack1}
C {lab_pin.sym} 1080 1160 0 0 {name=l190 lab=dn_latch}
C {lab_pin.sym} 1120 1190 0 1 {name=l191 lab=dn_n_stack2}
C {lab_pin.sym} 1120 1160 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1260 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 1 {name=l193 lab=dn_n_stack2}
C {lab_pin.sym} 1080 1260 0 0 {name=l194 lab=reset_n}
C {lab_pin.sym} 1120 1290 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1120 1260 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 940 0 0 {name=M49 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 910 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1480 940 0 0 {name=l198 lab=dn_n}
C {lab_pin.sym} 1520 970 0 1 {name=l199 lab=dn_pre}
C {lab_pin.sym} 1520 940 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=M50 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l201 lab=dn_pre}
C {lab_pin.sym} 1480 1060 0 0 {name=l202 lab=dn_n}
C {lab_pin.sym} 1520 1090 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1520 1060 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 940 0 0 {name=M51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 910 0 1 {name=l205 lab=dn_pre}
C {lab_pin.sym} 1680 940 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1720 970 0 1 {name=l207 lab=dn}
C {lab_pin.sym} 1720 940 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1060 0 0 {name=M52 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 1 {name=l209 lab=dn}
C {lab_pin.sym} 1680 1060 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1720 1090 0 1 {name=l211 lab=dn_pre}
C {lab_pin.sym} 1720 1060 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 940 0 0 {name=M53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 910 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1880 940 0 0 {name=l214 lab=dn_n}
C {lab_pin.sym} 1920 970 0 1 {name=l215 lab=dn_buf}
C {lab_pin.sym} 1920 940 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1060 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1030 0 1 {name=l217 lab=dn_buf}
C {lab_pin.sym} 1880 1060 0 0 {name=l218 lab=dn_n}
C {lab_pin.sym} 1920 1090 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1920 1060 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 940 0 0 {name=M55 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 2080 940 0 0 {name=l222 lab=dn_buf}
C {lab_pin.sym} 2120 970 0 1 {name=l223 lab=dnb}
C {lab_pin.sym} 2120 940 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1060 0 0 {name=M56 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l225 lab=dnb}
C {lab_pin.sym} 2080 1060 0 0 {name=l226 lab=dn_buf}
C {lab_pin.sym} 2120 1090 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2120 1060 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 970 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 2300 1030 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l231 lab=dnb}
C {lab_pin.sym} 2400 1030 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=M57 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} -20 1940 0 0 {name=l234 lab=up_edge}
C {lab_pin.sym} 20 1970 0 1 {name=l235 lab=coincide_n}
C {lab_pin.sym} 20 1940 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1940 0 0 {name=M58 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1910 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 80 1940 0 0 {name=l238 lab=up_latch}
C {lab_pin.sym} 120 1970 0 1 {name=l239 lab=coincide_n}
C {lab_pin.sym} 120 1940 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1940 0 0 {name=M59 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 180 1940 0 0 {name=l242 lab=dn_edge}
C {lab_pin.sym} 220 1970 0 1 {name=l243 lab=coincide_n}
C {lab_pin.sym} 220 1940 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1940 0 0 {name=M60 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 280 1940 0 0 {name=l246 lab=dn_latch}
C {lab_pin.sym} 320 1970 0 1 {name=l247 lab=coincide_n}
C {lab_pin.sym} 320 1940 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=M61 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l249 lab=coincide_n}
C {lab_pin.sym} -20 2060 0 0 {name=l250 lab=up_edge}
C {lab_pin.sym} 20 2090 0 1 {name=l251 lab=coincide_n_stack1}
C {lab_pin.sym} 20 2060 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=M62 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l253 lab=coincide_n_stack1}
C {lab_pin.sym} -20 2160 0 0 {name=l254 lab=up_latch}
C {lab_pin.sym} 20 2190 0 1 {name=l255 lab=coincide_n_stack2}
C {lab_pin.sym} 20 2160 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=M63 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l257 lab=coincide_n_stack2}
C {lab_pin.sym} -20 2260 0 0 {name=l258 lab=dn_edge}
C {lab_pin.sym} 20 2290 0 1 {name=l259 lab=coincide_n_stack3}
C {lab_pin.sym} 20 2260 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=M64 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l261 lab=coincide_n_stack3}
C {lab_pin.sym} -20 2360 0 0 {name=l262 lab=dn_latch}
C {lab_pin.sym} 20 2390 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 20 2360 0 1 {name=l264 lab=vss}
T {four nmos in series} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1940 0 0 {name=M65 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1910 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 480 1940 0 0 {name=l266 lab=coincide_n}
C {lab_pin.sym} 520 1970 0 1 {name=l267 lab=reset}
C {lab_pin.sym} 520 1940 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1940 0 0 {name=M66 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 580 1940 0 0 {name=l270 lab=start}
C {lab_pin.sym} 620 1970 0 1 {name=l271 lab=reset}
C {lab_pin.sym} 620 1940 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 0 {name=M67 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2030 0 1 {name=l273 lab=reset}
C {lab_pin.sym} 480 2060 0 0 {name=l274 lab=coincide_n}
C {lab_pin.sym} 520 2090 0 1 {name=l275 lab=reset_stack1}
C {lab_pin.sym} 520 2060 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2160 0 0 {name=M68 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l277 lab=reset_stack1}
C {lab_pin.sym} 480 2160 0 0 {name=l278 lab=start}
C {lab_pin.sym} 520 2190 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 520 2160 0 1 {name=l280 lab=vss}
T {start low holds the reset} 640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1940 0 0 {name=M69 l=0.18u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1910 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 780 1940 0 0 {name=l282 lab=reset}
C {lab_pin.sym} 820 1970 0 1 {name=l283 lab=reset_delay1}
C {lab_pin.sym} 820 1940 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2060 0 0 {name=M70 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 1 {name=l285 lab=reset_delay1}
C {lab_pin.sym} 780 2060 0 0 {name=l286 lab=reset}
C {lab_pin.sym} 820 2090 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 820 2060 0 1 {name=l288 lab=vss}
T {L 0.18u trims the reset pulse to 250 ps} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1940 0 0 {name=M71 l=0.18u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1910 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 980 1940 0 0 {name=l290 lab=reset_delay1}
C {lab_pin.sym} 1020 1970 0 1 {name=l291 lab=reset_delay2}
C {lab_pin.sym} 1020 1940 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2060 0 0 {name=M72 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 1 {name=l293 lab=reset_delay2}
C {lab_pin.sym} 980 2060 0 0 {name=l294 lab=reset_delay1}
C {lab_pin.sym} 1020 2090 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1020 2060 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1940 0 0 {name=M73 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1180 1940 0 0 {name=l298 lab=reset_delay2}
C {lab_pin.sym} 1220 1970 0 1 {name=l299 lab=reset_n}
C {lab_pin.sym} 1220 1940 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2060 0 0 {name=M74 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l301 lab=reset_n}
C {lab_pin.sym} 1180 2060 0 0 {name=l302 lab=reset_delay2}
C {lab_pin.sym} 1220 2090 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1220 2060 0 1 {name=l304 lab=vss}
T {drives four gate inputs} 1240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 1 {name=l305 lab=reset_n}
C {lab_pin.sym} 1400 2030 0 1 {name=l306 lab=vss}
