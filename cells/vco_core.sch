v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair and tail} -40 105 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=tank_p}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=tank_n}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {gm 8.7 mS at 1 mA, ss cold} 40 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M2 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l5 lab=tank_n}
C {lab_pin.sym} 320 200 0 0 {name=l6 lab=tank_p}
C {lab_pin.sym} 360 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 360 200 0 1 {name=l8 lab=vss}
T {matched to M1} 380 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=Mtail w=80u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 660 200 0 0 {name=l10 lab=tailg}
C {lab_pin.sym} 700 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 700 200 0 1 {name=l12 lab=vss}
T {40 x Mdiode, 2 mA} 720 238 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=Mdiode w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l13 lab=ivco}
C {lab_pin.sym} 1000 200 0 0 {name=l14 lab=ivco}
C {lab_pin.sym} 1040 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l16 lab=vss}
T {50 uA reference} 1060 238 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 200 0 0 {name=Rfilt w=0.5e-6 l=20e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1360 170 0 1 {name=l17 lab=ivco}
C {lab_pin.sym} 1360 230 0 1 {name=l18 lab=tailg}
T {10 kohm, mirror noise pole at 27 MHz} 1400 238 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=Cfilt w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l19 lab=tailg}
C {lab_pin.sym} 1700 230 0 1 {name=l20 lab=vss}
T {0.6 pF} 1740 238 0 0 0.2 0.2 {}
T {varactors} -40 305 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mvar_p w=680u l=0.5u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vtune}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=tank_p}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vtune}
T {1.3 pF swing over 0.3 to 0.85 V} 40 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=Mvar_n w=680u l=0.5u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l25 lab=vtune}
C {lab_pin.sym} 320 400 0 0 {name=l26 lab=tank_n}
C {lab_pin.sym} 360 430 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 360 400 0 1 {name=l28 lab=vtune}
T {well on vtune, off the tank} 380 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 400 0 0 {name=Cfix_a w=22.65e-6 l=22.65e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l29 lab=tank_p}
C {lab_pin.sym} 680 430 0 1 {name=l30 lab=tank_n}
T {half of Cfix, puts 916 MHz near vpre in band 2 or 3 at tt} 720 438 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 400 0 0 {name=Cfix_b w=22.65e-6 l=22.65e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l31 lab=tank_n}
C {lab_pin.sym} 1020 430 0 1 {name=l32 lab=tank_p}
T {antiparallel to Cfix_a, so each side carries one bottom plate} 1060 438 0 0 0.2 0.2 {}
T {band bank, band0} -40 505 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cb0_p w=18.5e-6 l=18.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 lab=tank_p}
C {lab_pin.sym} 0 630 0 1 {name=l38 lab=b0_p}
T {0.51 pF, a step of about 30 MHz covers the 17% corner spread} 40 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=Msw0_p w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l39 lab=b0_p}
C {lab_pin.sym} 320 600 0 0 {name=l40 lab=band0}
C {lab_pin.sym} 360 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 360 600 0 1 {name=l42 lab=vss}
T {q above 40 when on} 380 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 600 0 0 {name=Mpu0_p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l44 lab=band0}
C {lab_pin.sym} 700 630 0 1 {name=l45 lab=b0_p}
C {lab_pin.sym} 700 600 0 1 {name=l46 lab=vdd}
T {holds the off switch reverse biased} 720 638 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 600 0 0 {name=Cb0_n w=18.5e-6 l=18.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l47 lab=tank_n}
C {lab_pin.sym} 1020 630 0 1 {name=l48 lab=b0_n}
T {as Cb0_p} 1060 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 600 0 0 {name=Msw0_n w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 570 0 1 {name=l49 lab=b0_n}
C {lab_pin.sym} 1340 600 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 1380 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1380 600 0 1 {name=l52 lab=vss}
T {as Msw0_p} 1400 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=Mpu0_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1680 600 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 1720 630 0 1 {name=l55 lab=b0_n}
C {lab_pin.sym} 1720 600 0 1 {name=l56 lab=vdd}
T {as Mpu0_p} 1740 638 0 0 0.2 0.2 {}
T {band bank, band1} -40 705 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cb1_p w=26.1e-6 l=26.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l57 lab=tank_p}
C {lab_pin.sym} 0 830 0 1 {name=l58 lab=b1_p}
T {1.02 pF, two steps} 40 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=Msw1_p w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l59 lab=b1_p}
C {lab_pin.sym} 320 800 0 0 {name=l60 lab=band1}
C {lab_pin.sym} 360 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 360 800 0 1 {name=l62 lab=vss}
T {twice Msw0_p} 380 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 800 0 0 {name=Mpu1_p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 660 800 0 0 {name=l64 lab=band1}
C {lab_pin.sym} 700 830 0 1 {name=l65 lab=b1_p}
C {lab_pin.sym} 700 800 0 1 {name=l66 lab=vdd}
T {holds the off switch reverse biased} 720 838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 800 0 0 {name=Cb1_n w=26.1e-6 l=26.1e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l67 lab=tank_n}
C {lab_pin.sym} 1020 830 0 1 {name=l68 lab=b1_n}
T {as Cb1_p} 1060 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 800 0 0 {name=Msw1_n w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 770 0 1 {name=l69 lab=b1_n}
C {lab_pin.sym} 1340 800 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 1380 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1380 800 0 1 {name=l72 lab=vss}
T {as Msw1_p} 1400 838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=Mpu1_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 1720 830 0 1 {name=l75 lab=b1_n}
C {lab_pin.sym} 1720 800 0 1 {name=l76 lab=vdd}
T {as Mpu1_p} 1740 838 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=tank_p}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=tank_n}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vtune}
C {ipin.sym} -300 -290 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=band0}
C {ipin.sym} -300 -230 0 0 {name=p8 lab=ivco}
