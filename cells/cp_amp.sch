v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1200 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -960 0 0 0 {name=p3 lab=in}
C {opin.sym} 1060 0 0 0 {name=p4 lab=out}
C {ipin.sym} -960 200 0 0 {name=p5 lab=iamp}
N -1200 -400 -1100 -400 {}
N -1100 -400 -800 -400 {}
N -800 -400 -600 -400 {}
N -600 -400 -250 -400 {}
N -250 -400 80 -400 {}
N 80 -400 220 -400 {}
N 220 -400 420 -400 {}
N 420 -400 640 -400 {}
N 640 -400 880 -400 {}
N -1200 400 -1100 400 {}
N -1100 400 -860 400 {}
N -860 400 -700 400 {}
N -700 400 -350 400 {}
N -350 400 -150 400 {}
N -150 400 80 400 {}
N 80 400 220 400 {}
N 220 400 420 400 {}
N 420 400 530 400 {}
N 530 400 640 400 {}
N 640 400 880 400 {}
N 880 400 1000 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 320 0 1 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -860 320 -860 350 {}
N -860 350 -860 400 {}
N -860 290 -860 250 {}
N -860 250 -780 250 {}
N -780 250 -780 320 {}
N -860 250 -860 200 {}
N -860 200 -960 200 {}
T {20 uA reference,
long L for the x32 load} -940 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 320 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -820 320 -780 320 {}
N -780 320 -740 320 {}
N -700 320 -700 350 {}
N -700 350 -700 400 {}
N -700 80 -700 290 {}
T {nmos pair tail 20 uA,
Vdsat near 0.1 V} -730 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 320 0 1 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 320 -1100 350 {}
N -1100 350 -1100 400 {}
N -1060 320 -1000 320 {}
C {lab_pin.sym} -1000 320 0 1 {name=l1 lab=iamp}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -320 0 1 {name=M4 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1100 -350 -1100 -400 {}
N -1100 -320 -1100 -350 {}
N -1100 -290 -1100 -260 {}
N -1100 -260 -1040 -260 {}
N -1040 -260 -1040 -320 {}
N -1060 -320 -1040 -320 {}
N -1040 -320 -1000 -320 {}
N -1100 -260 -1100 290 {}
C {lab_pin.sym} -1000 -320 0 1 {name=l2 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 -320 0 0 {name=M5 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -250 -350 -250 -400 {}
N -250 -320 -250 -350 {}
N -250 -290 -250 -180 {}
C {lab_pin.sym} -290 -320 0 0 {name=l3 lab=pbias}
T {pmos pair tail 20 uA} -300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 0 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -960 0 -840 0 {}
N -800 0 -792 0 {}
N -792 0 -792 50 {}
N -792 50 -750 50 {}
C {lab_pin.sym} -750 50 0 1 {name=l4 lab=vss}
N -800 30 -800 80 {}
N -800 80 -700 80 {}
N -700 80 -600 80 {}
N -600 80 -600 30 {}
T {weak inversion,
works from 0.45 V up at slow} -975 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 0 0 1 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 0 0 1 {name=l5 lab=out}
N -600 0 -608 0 {}
N -608 0 -608 50 {}
N -608 50 -650 50 {}
C {lab_pin.sym} -650 50 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 -320 0 0 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -800 -350 -800 -400 {}
N -800 -320 -800 -350 {}
N -800 -290 -800 -260 {}
N -800 -260 -860 -260 {}
N -860 -260 -860 -320 {}
N -860 -320 -840 -320 {}
N -860 -320 -880 -320 {}
C {lab_pin.sym} -880 -320 0 0 {name=l7 lab=dn1}
N -800 -260 -800 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -320 0 1 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 -350 -600 -400 {}
N -600 -320 -600 -350 {}
N -600 -290 -600 -260 {}
N -600 -260 -540 -260 {}
N -540 -260 -540 -320 {}
N -560 -320 -540 -320 {}
N -540 -320 -520 -320 {}
C {lab_pin.sym} -520 -320 0 1 {name=l8 lab=dn2}
N -600 -260 -600 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -370 -100 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -390 -100 0 0 {name=l9 lab=in}
N -350 -100 -342 -100 {}
N -342 -100 -342 -50 {}
N -342 -50 -300 -50 {}
C {lab_pin.sym} -300 -50 0 1 {name=l10 lab=vdd}
N -350 -130 -350 -180 {}
N -350 -180 -250 -180 {}
N -250 -180 -150 -180 {}
N -150 -180 -150 -130 {}
N -350 -70 -350 260 {}
N -350 260 -350 290 {}
T {weak inversion,
works up to 0.58 V at slow} -540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -130 -100 0 1 {name=M11 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -110 -100 0 1 {name=l11 lab=out}
N -150 -100 -158 -100 {}
N -158 -100 -158 -50 {}
N -158 -50 -200 -50 {}
C {lab_pin.sym} -200 -50 0 0 {name=l12 lab=vdd}
N -150 -70 -150 260 {}
N -150 260 -150 290 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -370 320 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -350 320 -350 350 {}
N -350 350 -350 400 {}
N -350 260 -410 260 {}
N -410 260 -410 320 {}
N -390 320 -410 320 {}
N -410 320 -430 320 {}
C {lab_pin.sym} -430 320 0 0 {name=l13 lab=dp1}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 320 0 1 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -150 320 -150 350 {}
N -150 350 -150 400 {}
N -150 260 -90 260 {}
N -90 260 -90 320 {}
N -110 320 -90 320 {}
N -90 320 -70 320 {}
C {lab_pin.sym} -70 320 0 1 {name=l14 lab=dp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -320 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -350 80 -400 {}
N 80 -320 80 -350 {}
C {lab_pin.sym} 40 -320 0 0 {name=l15 lab=dn1}
N 80 -290 80 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 1 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 260 80 290 {}
N 80 320 80 350 {}
N 80 350 80 400 {}
N 80 260 150 260 {}
N 150 260 150 320 {}
N 120 320 150 320 {}
N 150 320 180 320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 320 220 350 {}
N 220 350 220 400 {}
N 220 290 220 0 {}
T {sinks the in-side nmos current} 200 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M17 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -350 220 -400 {}
N 220 -320 220 -350 {}
C {lab_pin.sym} 180 -320 0 0 {name=l16 lab=dn2}
N 220 -290 220 0 {}
N 220 0 420 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 320 640 350 {}
N 640 350 640 400 {}
C {lab_pin.sym} 600 320 0 0 {name=l17 lab=dp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -320 0 0 {name=M19 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 -350 640 -400 {}
N 640 -320 640 -350 {}
N 640 -290 640 -260 {}
N 640 -260 560 -260 {}
N 560 -260 560 -320 {}
N 640 -260 640 290 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -320 0 1 {name=M20 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -350 420 -400 {}
N 420 -320 420 -350 {}
N 420 -290 420 0 {}
N 460 -320 560 -320 {}
N 560 -320 600 -320 {}
T {sources the in-side pmos current} 390 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 1 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 320 420 350 {}
N 420 350 420 400 {}
N 420 290 420 40 {}
N 420 0 420 40 {}
C {lab_pin.sym} 460 320 0 1 {name=l18 lab=dp2}
N 420 40 530 40 {}
C {lab_pin.sym} 530 40 0 1 {name=l19 lab=o}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -320 0 0 {name=M22 l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -350 880 -400 {}
N 880 -320 880 -350 {}
C {lab_pin.sym} 760 -320 0 0 {name=l20 lab=o}
N 760 -320 800 -320 {}
N 800 -320 840 -320 {}
N 880 -290 880 0 {}
N 880 0 880 120 {}
N 880 120 880 290 {}
N 880 0 1000 0 {}
N 1000 0 1060 0 {}
T {sources 1.1 mA with 0.2 V across at slow} 840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=M23 l=2u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 320 880 350 {}
N 880 350 880 400 {}
C {lab_pin.sym} 840 320 0 0 {name=l21 lab=iamp}
T {0.64 mA class-A sink, above
the 0.5 mA the pump needs} 840 415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=C1 w=31.6u l=31.6u m=1 model=cap_cmim spiceprefix=X}
N 800 90 800 120 {}
N 800 120 880 120 {}
T {1.5 pF Miller} 790 100 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -160 0 0 {name=R1 w=1u l=1.66u m=1 b=0 model=rppd body=vss spiceprefix=X}
N 800 -320 800 -190 {}
N 800 -130 800 30 {}
T {500 ohm moves the Miller
zero into the left half plane} 790 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
N 1000 0 1000 70 {}
N 1000 130 1000 400 {}
C {sg13g2_pr/cap_cpara.sym} 530 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N 530 40 530 170 {}
N 530 230 530 400 {}
