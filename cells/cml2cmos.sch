v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential pair to single-ended} -40 105 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mdiode w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=iconv}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=iconv}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {25 uA reference} 40 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=Mtail w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l6 lab=iconv}
C {lab_pin.sym} 360 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 360 200 0 1 {name=l8 lab=vss}
T {4 x Mdiode, 100 uA} 380 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=Min_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l9 lab=mir}
C {lab_pin.sym} 660 200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 700 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 700 200 0 1 {name=l12 lab=vss}
T {steers fully on 0.3 V} 720 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=Min_n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l13 lab=amp}
C {lab_pin.sym} 1000 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1040 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1040 200 0 1 {name=l16 lab=vss}
T {amp rises with inp} 1060 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 200 0 0 {name=Mload_d w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1340 200 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 1380 230 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 1380 200 0 1 {name=l20 lab=vdd}
T {mirror load} 1400 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=Mload w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1680 200 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 1720 230 0 1 {name=l23 lab=amp}
C {lab_pin.sym} 1720 200 0 1 {name=l24 lab=vdd}
T {slews 20 fF at 5 V/ns} 1740 238 0 0 0.2 0.2 {}
T {output and standby} -40 305 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mkeep w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=amp}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
T {about 1 uA, parks amp high with the bias off; low would open a path back through the pair} 40 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=Minv1_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 360 430 0 1 {name=l31 lab=ampb}
C {lab_pin.sym} 360 400 0 1 {name=l32 lab=vdd}
T {restores the rails} 380 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=Minv1_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l33 lab=ampb}
C {lab_pin.sym} 660 400 0 0 {name=l34 lab=amp}
C {lab_pin.sym} 700 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 700 400 0 1 {name=l36 lab=vss}
T {restores the rails} 720 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=Minv2_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 400 0 0 {name=l38 lab=ampb}
C {lab_pin.sym} 1040 430 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1040 400 0 1 {name=l40 lab=vdd}
T {drives the counter's clock net} 1060 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 400 0 0 {name=Minv2_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1340 400 0 0 {name=l42 lab=ampb}
C {lab_pin.sym} 1380 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1380 400 0 1 {name=l44 lab=vss}
T {drives the counter's clock net} 1400 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=Cw_amp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l45 lab=amp}
C {lab_pin.sym} 1700 430 0 1 {name=l46 lab=vss}
T {local wiring} 1740 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 400 0 0 {name=Cw_out C=15f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2040 370 0 1 {name=l47 lab=out}
C {lab_pin.sym} 2040 430 0 1 {name=l48 lab=vss}
T {route to the counter} 2080 438 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -290 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=iconv}
C {opin.sym} -300 -230 0 0 {name=p6 lab=out}
