v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential pair to single-ended} 240 -260 0 0 0.3 0.3 {}
N 100 40 340 40 {lab=inp}
N 660 40 720 40 {lab=inn}
N 100 160 300 160 {lab=iconv}
N 300 160 300 190 {lab=iconv}
N 300 160 400 160 {lab=iconv}
N 400 160 400 220 {lab=iconv}
N 340 220 400 220 {lab=iconv}
N 400 220 460 220 {lab=iconv}
N 380 70 380 120 {lab=tail}
N 380 120 500 120 {lab=tail}
N 500 120 620 120 {lab=tail}
N 620 70 620 120 {lab=tail}
N 500 120 500 190 {lab=tail}
N 380 -70 380 -40 {lab=mir}
N 380 -40 380 10 {lab=mir}
N 380 -40 460 -40 {lab=mir}
N 460 -40 460 -100 {lab=mir}
N 420 -100 460 -100 {lab=mir}
N 460 -100 580 -100 {lab=mir}
N 620 -70 620 -20 {lab=amp}
N 620 -20 620 10 {lab=amp}
N 620 -20 820 -20 {lab=amp}
N 820 -70 820 -20 {lab=amp}
N 820 -20 880 -20 {lab=amp}
N 880 -20 880 0 {lab=amp}
N 880 -20 1000 -20 {lab=amp}
N 1000 -20 1000 -100 {lab=amp}
N 1000 -100 1040 -100 {lab=amp}
N 1000 -20 1000 60 {lab=amp}
N 1000 60 1040 60 {lab=amp}
N 1080 -70 1080 10 {lab=ampb}
N 1080 10 1080 30 {lab=ampb}
N 1080 10 1180 10 {lab=ampb}
N 1180 10 1180 -100 {lab=ampb}
N 1180 -100 1220 -100 {lab=ampb}
N 1180 10 1180 60 {lab=ampb}
N 1180 60 1220 60 {lab=ampb}
N 1260 -70 1260 -20 {lab=out}
N 1260 -20 1260 30 {lab=out}
N 1260 -20 1380 -20 {lab=out}
N 1380 -20 1480 -20 {lab=out}
N 1380 -20 1380 0 {lab=out}
N 780 -100 760 -100 {lab=vss}
N 760 -100 760 -80 {lab=vss}
N 380 40 388 40 {lab=vss}
N 388 40 388 90 {lab=vss}
N 620 40 612 40 {lab=vss}
N 612 40 612 90 {lab=vss}
N 300 220 292 220 {lab=vss}
N 292 220 292 250 {lab=vss}
N 292 250 300 250 {lab=vss}
N 500 220 508 220 {lab=vss}
N 508 220 508 250 {lab=vss}
N 508 250 500 250 {lab=vss}
N 1080 60 1088 60 {lab=vss}
N 1088 60 1088 90 {lab=vss}
N 1088 90 1080 90 {lab=vss}
N 1260 60 1268 60 {lab=vss}
N 1268 60 1268 90 {lab=vss}
N 1268 90 1260 90 {lab=vss}
N 380 -100 372 -100 {lab=vdd}
N 372 -100 372 -130 {lab=vdd}
N 372 -130 380 -130 {lab=vdd}
N 620 -100 628 -100 {lab=vdd}
N 628 -100 628 -130 {lab=vdd}
N 628 -130 620 -130 {lab=vdd}
N 820 -100 828 -100 {lab=vdd}
N 828 -100 828 -130 {lab=vdd}
N 828 -130 820 -130 {lab=vdd}
N 1080 -100 1088 -100 {lab=vdd}
N 1088 -100 1088 -130 {lab=vdd}
N 1088 -130 1080 -130 {lab=vdd}
N 1260 -100 1268 -100 {lab=vdd}
N 1268 -100 1268 -130 {lab=vdd}
N 1268 -130 1260 -130 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 1 {name=Mdiode w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 250 300 270 {lab=vss}
C {lab_pin.sym} 300 270 0 1 {name=l3 lab=vss}
T {25 uA reference} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=Mtail w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 250 500 270 {lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l7 lab=vss}
T {4 x Mdiode, 100 uA} 480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 40 0 0 {name=Min_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 388 90 0 1 {name=l12 lab=vss}
T {steers fully on 0.3 V} 180 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 1 {name=Min_n w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 612 90 0 0 {name=l16 lab=vss}
T {amp rises with inp} 650 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 1 {name=Mload_d w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 -130 380 -150 {lab=vdd}
C {lab_pin.sym} 380 -150 0 1 {name=l17 lab=vdd}
T {mirror load} 260 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mload w=4u l=0.26u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -130 620 -150 {lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l21 lab=vdd}
T {slews 20 fF at 5 V/ns} 560 -200 0 0 0.2 0.2 {}
T {output and standby} 760 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=Mkeep w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -130 820 -150 {lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l25 lab=vdd}
N 760 -80 760 -60 {lab=vss}
C {lab_pin.sym} 760 -60 0 1 {name=l26 lab=vss}
T {about 1 uA, parks amp high with the bias off
(amp low would open a path back through the pair)} 720 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -100 0 0 {name=Minv1_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -130 1080 -150 {lab=vdd}
C {lab_pin.sym} 1080 -150 0 1 {name=l29 lab=vdd}
T {restores the rails} 1020 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 60 0 0 {name=Minv1_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 90 1080 110 {lab=vss}
C {lab_pin.sym} 1080 110 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -100 0 0 {name=Minv2_p w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1260 -130 1260 -150 {lab=vdd}
C {lab_pin.sym} 1260 -150 0 1 {name=l37 lab=vdd}
T {drives the counter's clock net} 1210 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 60 0 0 {name=Minv2_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 90 1260 110 {lab=vss}
C {lab_pin.sym} 1260 110 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 30 0 0 {name=Cw_amp C=5f model=cparasitic spiceprefix=X}
N 880 60 880 80 {lab=vss}
C {lab_pin.sym} 880 80 0 1 {name=l46 lab=vss}
T {local wiring} 850 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1380 30 0 0 {name=Cw_out C=15f model=cparasitic spiceprefix=X}
N 1380 60 1380 80 {lab=vss}
C {lab_pin.sym} 1380 80 0 1 {name=l48 lab=vss}
T {route to the counter} 1350 100 0 0 0.2 0.2 {}
C {iopin.sym} 100 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -230 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 40 0 0 {name=p3 lab=inp}
C {ipin.sym} 720 40 0 1 {name=p4 lab=inn}
C {ipin.sym} 100 160 0 0 {name=p5 lab=iconv}
C {opin.sym} 1480 -20 0 0 {name=p6 lab=out}
