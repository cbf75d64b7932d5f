v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref edge} -100 -220 0 0 0.3 0.3 {}
T {fb edge} -100 780 0 0 0.3 0.3 {}
T {reset} -100 1780 0 0 0.3 0.3 {}
C {iopin.sym} -300 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -350 0 1 {name=p2 lab=vss}
C {ipin.sym} -220 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -220 1060 0 0 {name=p4 lab=fb}
C {ipin.sym} 740 2240 0 0 {name=p5 lab=start}
C {opin.sym} 3160 -60 0 0 {name=p6 lab=up}
C {opin.sym} 3160 400 0 0 {name=p7 lab=upb}
C {opin.sym} 3160 940 0 0 {name=p8 lab=dn}
C {opin.sym} 3160 1400 0 0 {name=p9 lab=dnb}
N -220 60 -100 60 {lab=ref}
N -100 60 -100 0 {lab=ref}
N -100 0 -20 0 {lab=ref}
N -100 60 -100 120 {lab=ref}
N -100 120 -20 120 {lab=ref}
N 20 30 20 40 {lab=ref_n}
N 20 40 20 90 {lab=ref_n}
N 20 40 160 40 {lab=ref_n}
N 160 40 160 0 {lab=ref_n}
N 160 0 240 0 {lab=ref_n}
N 160 40 160 120 {lab=ref_n}
N 160 120 240 120 {lab=ref_n}
N 20 -30 20 -50 {lab=vdd}
N 20 0 28 0 {lab=vdd}
N 28 0 28 -30 {lab=vdd}
N 28 -30 20 -30 {lab=vdd}
N 20 150 20 170 {lab=vss}
N 20 120 28 120 {lab=vss}
N 28 120 28 150 {lab=vss}
N 28 150 20 150 {lab=vss}
N 280 30 280 80 {lab=up_edge}
N 280 80 280 90 {lab=up_edge}
N 280 80 500 80 {lab=up_edge}
N 500 30 500 80 {lab=up_edge}
N 500 80 640 80 {lab=up_edge}
N 640 80 640 0 {lab=up_edge}
N 640 0 720 0 {lab=up_edge}
N 640 80 640 120 {lab=up_edge}
N 640 120 720 120 {lab=up_edge}
N 280 150 280 210 {lab=up_edge_stack1}
N 280 -30 280 -50 {lab=vdd}
N 280 0 288 0 {lab=vdd}
N 288 0 288 -30 {lab=vdd}
N 288 -30 280 -30 {lab=vdd}
N 500 -30 500 -50 {lab=vdd}
N 500 0 508 0 {lab=vdd}
N 508 0 508 -30 {lab=vdd}
N 508 -30 500 -30 {lab=vdd}
N 280 270 280 290 {lab=vss}
N 280 120 288 120 {lab=vss}
N 288 120 288 240 {lab=vss}
N 280 240 288 240 {lab=vss}
N 288 240 288 270 {lab=vss}
N 288 270 280 270 {lab=vss}
N 760 30 760 40 {lab=up_latch}
N 760 40 760 90 {lab=up_latch}
N 760 40 980 40 {lab=up_latch}
N 980 30 980 40 {lab=up_latch}
N 980 40 1120 40 {lab=up_latch}
N 1120 40 1120 0 {lab=up_latch}
N 1120 0 1200 0 {lab=up_latch}
N 1120 40 1120 120 {lab=up_latch}
N 1120 120 1200 120 {lab=up_latch}
N 760 150 760 210 {lab=up_latch_stack1}
N 760 -30 760 -50 {lab=vdd}
N 760 0 768 0 {lab=vdd}
N 768 0 768 -30 {lab=vdd}
N 768 -30 760 -30 {lab=vdd}
N 980 -30 980 -50 {lab=vdd}
N 980 0 988 0 {lab=vdd}
N 988 0 988 -30 {lab=vdd}
N 988 -30 980 -30 {lab=vdd}
N 760 270 760 290 {lab=vss}
N 760 120 768 120 {lab=vss}
N 768 120 768 240 {lab=vss}
N 760 240 768 240 {lab=vss}
N 768 240 768 270 {lab=vss}
N 768 270 760 270 {lab=vss}
N 1240 30 1240 80 {lab=up_latch_n}
N 1240 80 1240 90 {lab=up_latch_n}
N 1240 80 1460 80 {lab=up_latch_n}
N 1460 30 1460 80 {lab=up_latch_n}
N 1460 80 1560 80 {lab=up_latch_n}
N 1240 150 1240 210 {lab=up_latch_n_stack1}
N 1240 -30 1240 -50 {lab=vdd}
N 1240 0 1248 0 {lab=vdd}
N 1248 0 1248 -30 {lab=vdd}
N 1248 -30 1240 -30 {lab=vdd}
N 1460 -30 1460 -50 {lab=vdd}
N 1460 0 1468 0 {lab=vdd}
N 1468 0 1468 -30 {lab=vdd}
N 1468 -30 1460 -30 {lab=vdd}
N 1240 270 1240 290 {lab=vss}
N 1240 120 1248 120 {lab=vss}
N 1248 120 1248 240 {lab=vss}
N 1240 240 1248 240 {lab=vss}
N 1248 240 1248 270 {lab=vss}
N 1248 270 1240 270 {lab=vss}
N 1780 30 1780 40 {lab=up_n}
N 1780 40 1780 90 {lab=up_n}
N 1780 40 2000 40 {lab=up_n}
N 2000 30 2000 40 {lab=up_n}
N 2000 40 2220 40 {lab=up_n}
N 2220 30 2220 40 {lab=up_n}
N 2220 40 2360 40 {lab=up_n}
N 1780 150 1780 210 {lab=up_n_stack1}
N 1780 270 1780 330 {lab=up_n_stack2}
N 1780 -30 1780 -50 {lab=vdd}
N 1780 0 1788 0 {lab=vdd}
N 1788 0 1788 -30 {lab=vdd}
N 1788 -30 1780 -30 {lab=vdd}
N 2000 -30 2000 -50 {lab=vdd}
N 2000 0 2008 0 {lab=vdd}
N 2008 0 2008 -30 {lab=vdd}
N 2008 -30 2000 -30 {lab=vdd}
N 2220 -30 2220 -50 {lab=vdd}
N 2220 0 2228 0 {lab=vdd}
N 2228 0 2228 -30 {lab=vdd}
N 2228 -30 2220 -30 {lab=vdd}
N 1780 390 1780 410 {lab=vss}
N 1780 120 1788 120 {lab=vss}
N 1788 120 1788 240 {lab=vss}
N 1780 240 1788 240 {lab=vss}
N 1788 240 1788 360 {lab=vss}
N 1780 360 1788 360 {lab=vss}
N 1788 360 1788 390 {lab=vss}
N 1788 390 1780 390 {lab=vss}
N 2360 40 2360 0 {lab=up_n}
N 2360 0 2440 0 {lab=up_n}
N 2360 40 2360 120 {lab=up_n}
N 2360 120 2440 120 {lab=up_n}
N 2360 120 2360 320 {lab=up_n}
N 2360 320 2440 320 {lab=up_n}
N 2360 320 2360 440 {lab=up_n}
N 2360 440 2440 440 {lab=up_n}
N 2480 30 2480 80 {lab=up_pre}
N 2480 80 2480 90 {lab=up_pre}
N 2480 80 2740 80 {lab=up_pre}
N 2740 30 2740 80 {lab=up_pre}
N 2740 80 2920 80 {lab=up_pre}
N 2920 30 2920 80 {lab=up_pre}
N 2480 -30 2480 -50 {lab=vdd}
N 2480 0 2488 0 {lab=vdd}
N 2488 0 2488 -30 {lab=vdd}
N 2488 -30 2480 -30 {lab=vdd}
N 2480 150 2480 170 {lab=vss}
N 2480 120 2488 120 {lab=vss}
N 2488 120 2488 150 {lab=vss}
N 2488 150 2480 150 {lab=vss}
N 2740 -30 2740 -60 {lab=up}
N 2740 -60 2920 -60 {lab=up}
N 2920 -30 2920 -60 {lab=up}
N 2920 -60 3060 -60 {lab=up}
N 3060 -60 3060 -30 {lab=up}
N 3060 -60 3160 -60 {lab=up}
N 2740 0 2748 0 {lab=vdd}
N 2748 0 2748 50 {lab=vdd}
N 2920 0 2912 0 {lab=vss}
N 2912 0 2912 50 {lab=vss}
N 3060 30 3060 50 {lab=vss}
N 2480 350 2480 360 {lab=up_buf}
N 2480 360 2480 410 {lab=up_buf}
N 2480 360 2620 360 {lab=up_buf}
N 2620 360 2620 320 {lab=up_buf}
N 2620 320 2700 320 {lab=up_buf}
N 2620 360 2620 440 {lab=up_buf}
N 2620 440 2700 440 {lab=up_buf}
N 2480 290 2480 270 {lab=vdd}
N 2480 320 2488 320 {lab=vdd}
N 2488 320 2488 290 {lab=vdd}
N 2488 290 2480 290 {lab=vdd}
N 2480 470 2480 490 {lab=vss}
N 2480 440 2488 440 {lab=vss}
N 2488 440 2488 470 {lab=vss}
N 2488 470 2480 470 {lab=vss}
N 2740 350 2740 400 {lab=upb}
N 2740 400 2740 410 {lab=upb}
N 2740 400 3060 400 {lab=upb}
N 3060 400 3060 410 {lab=upb}
N 3060 400 3160 400 {lab=upb}
N 2740 290 2740 270 {lab=vdd}
N 2740 320 2748 320 {lab=vdd}
N 2748 320 2748 290 {lab=vdd}
N 2748 290 2740 290 {lab=vdd}
N 2740 470 2740 490 {lab=vss}
N 2740 440 2748 440 {lab=vss}
N 2748 440 2748 470 {lab=vss}
N 2748 470 2740 470 {lab=vss}
N 3060 470 3060 490 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vss}
T {input buffer, light load on the source} -100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 1 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -50 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=up_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 240 0 0 {name=l22 lab=up_n}
C {lab_pin.sym} 280 290 0 1 {name=l23 lab=vss}
T {series nmos twice the inverter's} 300 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -50 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l26 lab=up_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -50 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l30 lab=up_latch_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 120 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 240 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 240 0 0 {name=l38 lab=up_latch_n}
C {lab_pin.sym} 760 290 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -50 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l42 lab=up_latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -50 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l46 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 120 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 240 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 240 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 1240 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1560 80 0 1 {name=l49 lab=up_latch_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=M15 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -50 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l58 lab=up_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=M16 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -50 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1960 0 0 0 {name=l62 lab=up_latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M17 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -50 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l66 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 120 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 120 0 0 {name=l70 lab=up_edge}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 240 0 0 {name=l74 lab=up_latch}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 360 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 360 0 0 {name=l78 lab=reset_n}
C {lab_pin.sym} 1780 410 0 1 {name=l79 lab=vss}
T {wide pmos for a fast reset edge} 1900 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 0 0 0 {name=l69 lab=up_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 0 0 0 {name=M21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -50 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 120 0 0 {name=M22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 170 0 1 {name=l87 lab=vss}
T {drives the pump switch} 2440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=M23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 0 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2748 50 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 1 {name=M24 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 0 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 2912 50 0 0 {name=l96 lab=vss}
T {matches the second inverter} 2720 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 320 0 0 {name=M25 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 270 0 1 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 440 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 490 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 320 0 0 {name=M27 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 270 0 1 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 440 0 0 {name=M28 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3060 50 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 440 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3060 490 0 1 {name=l116 lab=vss}
N -220 1060 -100 1060 {lab=fb}
N -100 1060 -100 1000 {lab=fb}
N -100 1000 -20 1000 {lab=fb}
N -100 1060 -100 1120 {lab=fb}
N -100 1120 -20 1120 {lab=fb}
N 20 1030 20 1040 {lab=fb_n}
N 20 1040 20 1090 {lab=fb_n}
N 20 1040 160 1040 {lab=fb_n}
N 160 1040 160 1000 {lab=fb_n}
N 160 1000 240 1000 {lab=fb_n}
N 160 1040 160 1120 {lab=fb_n}
N 160 1120 240 1120 {lab=fb_n}
N 20 970 20 950 {lab=vdd}
N 20 1000 28 1000 {lab=vdd}
N 28 1000 28 970 {lab=vdd}
N 28 970 20 970 {lab=vdd}
N 20 1150 20 1170 {lab=vss}
N 20 1120 28 1120 {lab=vss}
N 28 1120 28 1150 {lab=vss}
N 28 1150 20 1150 {lab=vss}
N 280 1030 280 1080 {lab=dn_edge}
N 280 1080 280 1090 {lab=dn_edge}
N 280 1080 500 1080 {lab=dn_edge}
N 500 1030 500 1080 {lab=dn_edge}
N 500 1080 640 1080 {lab=dn_edge}
N 640 1080 640 1000 {lab=dn_edge}
N 640 1000 720 1000 {lab=dn_edge}
N 640 1080 640 1120 {lab=dn_edge}
N 640 1120 720 1120 {lab=dn_edge}
N 280 1150 280 1210 {lab=dn_edge_stack1}
N 280 970 280 950 {lab=vdd}
N 280 1000 288 1000 {lab=vdd}
N 288 1000 288 970 {lab=vdd}
N 288 970 280 970 {lab=vdd}
N 500 970 500 950 {lab=vdd}
N 500 1000 508 1000 {lab=vdd}
N 508 1000 508 970 {lab=vdd}
N 508 970 500 970 {lab=vdd}
N 280 1270 280 1290 {lab=vss}
N 280 1120 288 1120 {lab=vss}
N 288 1120 288 1240 {lab=vss}
N 280 1240 288 1240 {lab=vss}
N 288 1240 288 1270 {lab=vss}
N 288 1270 280 1270 {lab=vss}
N 760 1030 760 1040 {lab=dn_latch}
N 760 1040 760 1090 {lab=dn_latch}
N 760 1040 980 1040 {lab=dn_latch}
N 980 1030 980 1040 {lab=dn_latch}
N 980 1040 1120 1040 {lab=dn_latch}
N 1120 1040 1120 1000 {lab=dn_latch}
N 1120 1000 1200 1000 {lab=dn_latch}
N 1120 1040 1120 1120 {lab=dn_latch}
N 1120 1120 1200 1120 {lab=dn_latch}
N 760 1150 760 1210 {lab=dn_latch_stack1}
N 760 970 760 950 {lab=vdd}
N 760 1000 768 1000 {lab=vdd}
N 768 1000 768 970 {lab=vdd}
N 768 970 760 970 {lab=vdd}
N 980 970 980 950 {lab=vdd}
N 980 1000 988 1000 {lab=vdd}
N 988 1000 988 970 {lab=vdd}
N 988 970 980 970 {lab=vdd}
N 760 1270 760 1290 {lab=vss}
N 760 1120 768 1120 {lab=vss}
N 768 1120 768 1240 {lab=vss}
N 760 1240 768 1240 {lab=vss}
N 768 1240 768 1270 {lab=vss}
N 768 1270 760 1270 {lab=vss}
N 1240 1030 1240 1080 {lab=dn_latch_n}
N 1240 1080 1240 1090 {lab=dn_latch_n}
N 1240 1080 1460 1080 {lab=dn_latch_n}
N 1460 1030 1460 1080 {lab=dn_latch_n}
N 1460 1080 1560 1080 {lab=dn_latch_n}
N 1240 1150 1240 1210 {lab=dn_latch_n_stack1}
N 1240 970 1240 950 {lab=vdd}
N 1240 1000 1248 1000 {lab=vdd}
N 1248 1000 1248 970 {lab=vdd}
N 1248 970 1240 970 {lab=vdd}
N 1460 970 1460 950 {lab=vdd}
N 1460 1000 1468 1000 {lab=vdd}
N 1468 1000 1468 970 {lab=vdd}
N 1468 970 1460 970 {lab=vdd}
N 1240 1270 1240 1290 {lab=vss}
N 1240 1120 1248 1120 {lab=vss}
N 1248 1120 1248 1240 {lab=vss}
N 1240 1240 1248 1240 {lab=vss}
N 1248 1240 1248 1270 {lab=vss}
N 1248 1270 1240 1270 {lab=vss}
N 1780 1030 1780 1040 {lab=dn_n}
N 1780 1040 1780 1090 {lab=dn_n}
N 1780 1040 2000 1040 {lab=dn_n}
N 2000 1030 2000 1040 {lab=dn_n}
N 2000 1040 2220 1040 {lab=dn_n}
N 2220 1030 2220 1040 {lab=dn_n}
N 2220 1040 2360 1040 {lab=dn_n}
N 1780 1150 1780 1210 {lab=dn_n_stack1}
N 1780 1270 1780 1330 {lab=dn_n_stack2}
N 1780 970 1780 950 {lab=vdd}
N 1780 1000 1788 1000 {lab=vdd}
N 1788 1000 1788 970 {lab=vdd}
N 1788 970 1780 970 {lab=vdd}
N 2000 970 2000 950 {lab=vdd}
N 2000 1000 2008 1000 {lab=vdd}
N 2008 1000 2008 970 {lab=vdd}
N 2008 970 2000 970 {lab=vdd}
N 2220 970 2220 950 {lab=vdd}
N 2220 1000 2228 1000 {lab=vdd}
N 2228 1000 2228 970 {lab=vdd}
N 2228 970 2220 970 {lab=vdd}
N 1780 1390 1780 1410 {lab=vss}
N 1780 1120 1788 1120 {lab=vss}
N 1788 1120 1788 1240 {lab=vss}
N 1780 1240 1788 1240 {lab=vss}
N 1788 1240 1788 1360 {lab=vss}
N 1780 1360 1788 1360 {lab=vss}
N 1788 1360 1788 1390 {lab=vss}
N 1788 1390 1780 1390 {lab=vss}
N 2360 1040 2360 1000 {lab=dn_n}
N 2360 1000 2440 1000 {lab=dn_n}
N 2360 1040 2360 1120 {lab=dn_n}
N 2360 1120 2440 1120 {lab=dn_n}
N 2360 1120 2360 1320 {lab=dn_n}
N 2360 1320 2440 1320 {lab=dn_n}
N 2360 1320 2360 1440 {lab=dn_n}
N 2360 1440 2440 1440 {lab=dn_n}
N 2480 1030 2480 1080 {lab=dn_pre}
N 2480 1080 2480 1090 {lab=dn_pre}
N 2480 1080 2740 1080 {lab=dn_pre}
N 2740 1030 2740 1080 {lab=dn_pre}
N 2740 1080 2920 1080 {lab=dn_pre}
N 2920 1030 2920 1080 {lab=dn_pre}
N 2480 970 2480 950 {lab=vdd}
N 2480 1000 2488 1000 {lab=vdd}
N 2488 1000 2488 970 {lab=vdd}
N 2488 970 2480 970 {lab=vdd}
N 2480 1150 2480 1170 {lab=vss}
N 2480 1120 2488 1120 {lab=vss}
N 2488 1120 2488 1150 {lab=vss}
N 2488 1150 2480 1150 {lab=vss}
N 2740 970 2740 940 {lab=dn}
N 2740 940 2920 940 {lab=dn}
N 2920 970 2920 940 {lab=dn}
N 2920 940 3060 940 {lab=dn}
N 3060 940 3060 970 {lab=dn}
N 3060 940 3160 940 {lab=dn}
N 2740 1000 2748 1000 {lab=vdd}
N 2748 1000 2748 1050 {lab=vdd}
N 2920 1000 2912 1000 {lab=vss}
N 2912 1000 2912 1050 {lab=vss}
N 3060 1030 3060 1050 {lab=vss}
N 2480 1350 2480 1360 {lab=dn_buf}
N 2480 1360 2480 1410 {lab=dn_buf}
N 2480 1360 2620 1360 {lab=dn_buf}
N 2620 1360 2620 1320 {lab=dn_buf}
N 2620 1320 2700 1320 {lab=dn_buf}
N 2620 1360 2620 1440 {lab=dn_buf}
N 2620 1440 2700 1440 {lab=dn_buf}
N 2480 1290 2480 1270 {lab=vdd}
N 2480 1320 2488 1320 {lab=vdd}
N 2488 1320 2488 1290 {lab=vdd}
N 2488 1290 2480 1290 {lab=vdd}
N 2480 1470 2480 1490 {lab=vss}
N 2480 1440 2488 1440 {lab=vss}
N 2488 1440 2488 1470 {lab=vss}
N 2488 1470 2480 1470 {lab=vss}
N 2740 1350 2740 1400 {lab=dnb}
N 2740 1400 2740 1410 {lab=dnb}
N 2740 1400 3060 1400 {lab=dnb}
N 3060 1400 3060 1410 {lab=dnb}
N 3060 1400 3160 1400 {lab=dnb}
N 2740 1290 2740 1270 {lab=vdd}
N 2740 1320 2748 1320 {lab=vdd}
N 2748 1320 2748 1290 {lab=vdd}
N 2748 1290 2740 1290 {lab=vdd}
N 2740 1470 2740 1490 {lab=vss}
N 2740 1440 2748 1440 {lab=vss}
N 2748 1440 2748 1470 {lab=vss}
N 2748 1470 2740 1470 {lab=vss}
N 3060 1470 3060 1490 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=M31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 950 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=M32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 950 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 460 1000 0 0 {name=l130 lab=dn_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=M33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1240 0 0 {name=M34 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1240 0 0 {name=l138 lab=dn_n}
C {lab_pin.sym} 280 1290 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1000 0 0 {name=M35 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 950 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 640 1000 0 0 {name=l142 lab=dn_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=M36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 950 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 940 1000 0 0 {name=l146 lab=dn_latch_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1120 0 0 {name=M37 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1240 0 0 {name=M38 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1240 0 0 {name=l154 lab=dn_latch_n}
C {lab_pin.sym} 760 1290 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1000 0 0 {name=M39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 950 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1120 1000 0 0 {name=l158 lab=dn_latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=M40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 950 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l162 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1120 0 0 {name=M41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1240 0 0 {name=M42 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 1240 0 0 {name=l170 lab=reset_n}
C {lab_pin.sym} 1240 1290 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1560 1080 0 1 {name=l165 lab=dn_latch_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=M43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 950 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1740 1000 0 0 {name=l174 lab=dn_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1000 0 0 {name=M44 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 950 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1960 1000 0 0 {name=l178 lab=dn_latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=M45 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 950 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=l182 lab=reset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1120 0 0 {name=M46 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1120 0 0 {name=l186 lab=dn_edge}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1240 0 0 {name=M47 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1240 0 0 {name=l190 lab=dn_latch}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1360 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1360 0 0 {name=l194 lab=reset_n}
C {lab_pin.sym} 1780 1410 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2360 1000 0 0 {name=l185 lab=dn_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1000 0 0 {name=M49 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 950 0 1 {name=l197 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1120 0 0 {name=M50 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1170 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1000 0 0 {name=M51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 1000 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2748 1050 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1000 0 1 {name=M52 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1000 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2912 1050 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 1320 0 0 {name=M53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1270 0 1 {name=l213 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1440 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1490 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1320 0 0 {name=M55 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1270 0 1 {name=l221 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1440 0 0 {name=M56 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1490 0 1 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3060 1050 0 1 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3060 1440 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3060 1490 0 1 {name=l232 lab=vss}
N 20 2030 20 2040 {lab=coincide_n}
N 20 2040 20 2090 {lab=coincide_n}
N 20 2040 240 2040 {lab=coincide_n}
N 240 2030 240 2040 {lab=coincide_n}
N 240 2040 460 2040 {lab=coincide_n}
N 460 2030 460 2040 {lab=coincide_n}
N 460 2040 680 2040 {lab=coincide_n}
N 680 2030 680 2040 {lab=coincide_n}
N 680 2040 820 2040 {lab=coincide_n}
N 820 2040 820 2000 {lab=coincide_n}
N 820 2000 900 2000 {lab=coincide_n}
N 820 2040 820 2120 {lab=coincide_n}
N 820 2120 900 2120 {lab=coincide_n}
N 20 2150 20 2210 {lab=coincide_n_stack1}
N 20 2270 20 2330 {lab=coincide_n_stack2}
N 20 2390 20 2450 {lab=coincide_n_stack3}
N 20 1970 20 1950 {lab=vdd}
N 20 2000 28 2000 {lab=vdd}
N 28 2000 28 1970 {lab=vdd}
N 28 1970 20 1970 {lab=vdd}
N 240 1970 240 1950 {lab=vdd}
N 240 2000 248 2000 {lab=vdd}
N 248 2000 248 1970 {lab=vdd}
N 248 1970 240 1970 {lab=vdd}
N 460 1970 460 1950 {lab=vdd}
N 460 2000 468 2000 {lab=vdd}
N 468 2000 468 1970 {lab=vdd}
N 468 1970 460 1970 {lab=vdd}
N 680 1970 680 1950 {lab=vdd}
N 680 2000 688 2000 {lab=vdd}
N 688 2000 688 1970 {lab=vdd}
N 688 1970 680 1970 {lab=vdd}
N 20 2510 20 2530 {lab=vss}
N 20 2120 28 2120 {lab=vss}
N 28 2120 28 2240 {lab=vss}
N 20 2240 28 2240 {lab=vss}
N 28 2240 28 2360 {lab=vss}
N 20 2360 28 2360 {lab=vss}
N 28 2360 28 2480 {lab=vss}
N 20 2480 28 2480 {lab=vss}
N 28 2480 28 2510 {lab=vss}
N 28 2510 20 2510 {lab=vss}
N 740 2240 900 2240 {lab=start}
N 940 2030 940 2080 {lab=reset}
N 940 2080 940 2090 {lab=reset}
N 940 2080 1160 2080 {lab=reset}
N 1160 2030 1160 2080 {lab=reset}
N 1160 2080 1300 2080 {lab=reset}
N 1300 2080 1300 2000 {lab=reset}
N 1300 2000 1380 2000 {lab=reset}
N 1300 2080 1300 2120 {lab=reset}
N 1300 2120 1380 2120 {lab=reset}
N 940 2150 940 2210 {lab=reset_stack1}
N 940 1970 940 1950 {lab=vdd}
N 940 2000 948 2000 {lab=vdd}
N 948 2000 948 1970 {lab=vdd}
N 948 1970 940 1970 {lab=vdd}
N 1160 1970 1160 1950 {lab=vdd}
N 1160 2000 1168 2000 {lab=vdd}
N 1168 2000 1168 1970 {lab=vdd}
N 1168 1970 1160 1970 {lab=vdd}
N 940 2270 940 2290 {lab=vss}
N 940 2120 948 2120 {lab=vss}
N 948 2120 948 2240 {lab=vss}
N 940 2240 948 2240 {lab=vss}
N 948 2240 948 2270 {lab=vss}
N 948 2270 940 2270 {lab=vss}
N 1420 2030 1420 2040 {lab=reset_delay1}
N 1420 2040 1420 2090 {lab=reset_delay1}
N 1420 2040 1560 2040 {lab=reset_delay1}
N 1560 2040 1560 2000 {lab=reset_delay1}
N 1560 2000 1640 2000 {lab=reset_delay1}
N 1560 2040 1560 2120 {lab=reset_delay1}
N 1560 2120 1640 2120 {lab=reset_delay1}
N 1420 1970 1420 1950 {lab=vdd}
N 1420 2000 1428 2000 {lab=vdd}
N 1428 2000 1428 1970 {lab=vdd}
N 1428 1970 1420 1970 {lab=vdd}
N 1420 2150 1420 2170 {lab=vss}
N 1420 2120 1428 2120 {lab=vss}
N 1428 2120 1428 2150 {lab=vss}
N 1428 2150 1420 2150 {lab=vss}
N 1680 2030 1680 2080 {lab=reset_delay2}
N 1680 2080 1680 2090 {lab=reset_delay2}
N 1680 2080 1820 2080 {lab=reset_delay2}
N 1820 2080 1820 2000 {lab=reset_delay2}
N 1820 2000 1900 2000 {lab=reset_delay2}
N 1820 2080 1820 2120 {lab=reset_delay2}
N 1820 2120 1900 2120 {lab=reset_delay2}
N 1680 1970 1680 1950 {lab=vdd}
N 1680 2000 1688 2000 {lab=vdd}
N 1688 2000 1688 1970 {lab=vdd}
N 1688 1970 1680 1970 {lab=vdd}
N 1680 2150 1680 2170 {lab=vss}
N 1680 2120 1688 2120 {lab=vss}
N 1688 2120 1688 2150 {lab=vss}
N 1688 2150 1680 2150 {lab=vss}
N 1940 2030 1940 2040 {lab=reset_n}
N 1940 2040 1940 2090 {lab=reset_n}
N 1940 2040 2100 2040 {lab=reset_n}
N 2100 2040 2100 2090 {lab=reset_n}
N 2100 2040 2200 2040 {lab=reset_n}
N 1940 1970 1940 1950 {lab=vdd}
N 1940 2000 1948 2000 {lab=vdd}
N 1948 2000 1948 1970 {lab=vdd}
N 1948 1970 1940 1970 {lab=vdd}
N 1940 2150 1940 2170 {lab=vss}
N 1940 2120 1948 2120 {lab=vss}
N 1948 2120 1948 2150 {lab=vss}
N 1948 2150 1940 2150 {lab=vss}
N 2100 2150 2100 2170 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M57 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l234 lab=up_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2000 0 0 {name=M58 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1950 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 200 2000 0 0 {name=l238 lab=up_latch}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2000 0 0 {name=M59 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1950 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 420 2000 0 0 {name=l242 lab=dn_edge}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2000 0 0 {name=M60 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1950 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 640 2000 0 0 {name=l246 lab=dn_latch}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=M61 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2120 0 0 {name=l250 lab=up_edge}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=M62 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l254 lab=up_latch}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2360 0 0 {name=M63 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2360 0 0 {name=l258 lab=dn_edge}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M64 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2480 0 0 {name=l262 lab=dn_latch}
C {lab_pin.sym} 20 2530 0 1 {name=l263 lab=vss}
T {four nmos in series} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2000 0 0 {name=M65 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1950 0 1 {name=l265 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2000 0 0 {name=M66 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1950 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1120 2000 0 0 {name=l270 lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2120 0 0 {name=M67 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2240 0 0 {name=M68 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 2290 0 1 {name=l279 lab=vss}
T {start low holds the reset} 900 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=M69 l=0.18u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1950 0 1 {name=l281 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2120 0 0 {name=M70 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 1 {name=l287 lab=vss}
T {L 0.18u trims the reset pulse to 250 ps} 1380 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2000 0 0 {name=M71 l=0.18u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1950 0 1 {name=l289 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2120 0 0 {name=M72 l=0.18u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2170 0 1 {name=l295 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2000 0 0 {name=M73 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1950 0 1 {name=l297 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2120 0 0 {name=M74 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2170 0 1 {name=l303 lab=vss}
T {drives four gate inputs} 1900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2120 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 2200 2040 0 1 {name=l305 lab=reset_n}
