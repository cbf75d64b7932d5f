v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -520 -300 -460 {}
N -300 -460 -300 -420 {}
N -300 -420 -300 -200 {}
N -300 -200 -300 -120 {}
N -300 -120 -300 -100 {}
N -300 -100 -300 60 {}
N -300 60 -300 120 {}
N 300 -520 300 -420 {}
N 300 -420 300 -340 {}
N 300 -340 300 -120 {}
N 300 -120 300 -100 {}
N 300 -100 300 90 {}
N 300 90 300 120 {}
N -700 450 0 450 {}
N 0 450 200 450 {}
N 200 450 640 450 {}
T {pair and tail} -440 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 150 0 1 {name=M1 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N -260 150 -200 150 {}
N -200 150 -200 90 {}
N -200 90 300 90 {}
N -300 150 -308 150 {}
N -308 150 -308 200 {}
N -308 200 -350 200 {}
C {lab_pin.sym} -350 200 0 0 {name=l1 lab=vss}
N -300 180 -300 230 {}
N -300 230 0 230 {}
N 0 230 300 230 {}
N 300 230 300 180 {}
T {gm 8.7 mS at 1 mA, ss cold} -460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=M2 w=40u l=0.13u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 150 200 150 {}
N 200 150 200 60 {}
N 200 60 -300 60 {}
N 300 150 308 150 {}
N 308 150 308 200 {}
N 308 200 350 200 {}
C {lab_pin.sym} 350 200 0 1 {name=l2 lab=vss}
T {matched to M1} 390 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 1 {name=Mtail w=80u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 230 0 270 {}
N 0 300 0 330 {}
N 0 330 0 450 {}
N 40 300 200 300 {}
N 200 300 460 300 {}
T {40 x Mdiode, 2 mA} -170 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 330 0 0 {name=Mdiode w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 330 640 360 {}
N 640 360 640 450 {}
N 640 270 640 300 {}
N 640 270 580 270 {}
N 580 270 580 330 {}
N 580 330 600 330 {}
N 640 180 640 270 {}
N 640 130 640 180 {}
N 580 130 640 130 {}
T {50 uA reference} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 240 0 0 {name=Rfilt w=0.5e-6 l=20e-6 b=0 m=1 model=rppd spiceprefix=X body=vss}
N 460 210 460 180 {}
N 460 180 640 180 {}
N 460 270 460 300 {}
T {10 kohm, mirror noise
pole at 27 MHz} 450 255 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=Cfilt w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
N 200 300 200 330 {}
N 200 390 200 450 {}
T {0.6 pF} 215 392 0 0 0.2 0.2 {}
T {varactors} -120 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 0 {name=Mvar_p w=680u l=0.5u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -100 -200 -100 {}
N -160 -100 -160 -70 {}
N -160 -130 -160 -150 {}
N -160 -150 0 -150 {}
N 0 -150 160 -150 {}
N 160 -150 160 -130 {}
N -160 -70 -160 -40 {}
N -160 -40 0 -40 {}
N 0 -40 160 -40 {}
N 160 -40 160 -70 {}
N 0 -150 0 -40 {}
N 0 -40 0 -10 {}
N -60 -10 0 -10 {}
T {1.3 pF swing over 0.3 to 0.85 V} -280 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 1 {name=Mvar_n w=680u l=0.5u ng=68 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -100 200 -100 {}
N 160 -100 160 -70 {}
T {well on vtune, off the tank} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cfix_a w=22.65e-6 l=22.65e-6 m=1 model=cap_cmim spiceprefix=X}
N 0 -430 0 -460 {}
N 0 -460 -300 -460 {}
N 0 -370 0 -340 {}
N 0 -340 300 -340 {}
T {half of Cfix, puts 916 MHz near
vpre in band 2 or 3 at tt} 120 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=Cfix_b w=22.65e-6 l=22.65e-6 m=1 model=cap_cmim spiceprefix=X}
N 0 -340 0 -290 {}
N 0 -230 0 -200 {}
N 0 -200 -300 -200 {}
T {antiparallel to Cfix_a, so each
side carries one bottom plate} 120 -290 0 0 0.2 0.2 {}
T {band bank, band0} -720 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -420 -360 0 0 {name=Cb0_p w=18.5e-6 l=18.5e-6 m=1 model=cap_cmim spiceprefix=X}
N -420 -390 -420 -420 {}
N -420 -420 -300 -420 {}
N -420 -330 -560 -330 {}
T {0.51 pF, a step of about 30 MHz
covers the 17% corner spread} -480 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -270 0 0 {name=Msw0_p w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -560 -330 -560 -300 {}
N -560 -270 -560 -240 {}
N -560 -240 -560 -220 {}
C {lab_pin.sym} -560 -220 0 0 {name=l3 lab=vss}
N -600 -270 -620 -270 {}
T {q above 40 when on} -540 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -390 0 0 {name=Mpu0_p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -560 -390 -560 -420 {}
N -560 -420 -560 -440 {}
C {lab_pin.sym} -560 -440 0 0 {name=l4 lab=vdd}
N -560 -360 -560 -330 {}
N -600 -390 -620 -390 {}
N -620 -390 -620 -330 {}
N -620 -330 -620 -270 {}
N -700 -330 -620 -330 {}
T {holds the off switch
reverse biased} -780 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -360 0 1 {name=Cb0_n w=18.5e-6 l=18.5e-6 m=1 model=cap_cmim spiceprefix=X}
N 420 -390 420 -420 {}
N 420 -420 300 -420 {}
N 420 -330 560 -330 {}
T {as Cb0_p} 440 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -270 0 1 {name=Msw0_n w=48u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -330 560 -300 {}
N 560 -270 560 -240 {}
N 560 -240 560 -220 {}
C {lab_pin.sym} 560 -220 0 1 {name=l5 lab=vss}
N 600 -270 620 -270 {}
T {as Msw0_p} 470 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -390 0 1 {name=Mpu0_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -390 560 -420 {}
N 560 -420 560 -440 {}
C {lab_pin.sym} 560 -440 0 1 {name=l6 lab=vdd}
N 560 -360 560 -330 {}
N 600 -390 620 -390 {}
N 620 -390 620 -330 {}
N 620 -330 620 -270 {}
N 700 -330 620 -330 {}
C {lab_pin.sym} 700 -330 0 1 {name=l7 lab=band0}
T {as Mpu0_p} 640 -440 0 0 0.2 0.2 {}
T {band bank, band1} -720 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -420 -60 0 0 {name=Cb1_p w=26.1e-6 l=26.1e-6 m=1 model=cap_cmim spiceprefix=X}
N -420 -90 -420 -120 {}
N -420 -120 -300 -120 {}
N -420 -30 -560 -30 {}
T {1.02 pF, two steps} -480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 30 0 0 {name=Msw1_p w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N -560 -30 -560 0 {}
N -560 30 -560 60 {}
N -560 60 -560 80 {}
C {lab_pin.sym} -560 80 0 0 {name=l8 lab=vss}
N -600 30 -620 30 {}
T {twice Msw0_p} -540 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -90 0 0 {name=Mpu1_p w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -560 -90 -560 -120 {}
N -560 -120 -560 -140 {}
C {lab_pin.sym} -560 -140 0 0 {name=l9 lab=vdd}
N -560 -60 -560 -30 {}
N -600 -90 -620 -90 {}
N -620 -90 -620 -30 {}
N -620 -30 -620 30 {}
N -700 -30 -620 -30 {}
T {holds the off switch
reverse biased} -780 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -60 0 1 {name=Cb1_n w=26.1e-6 l=26.1e-6 m=1 model=cap_cmim spiceprefix=X}
N 420 -90 420 -120 {}
N 420 -120 300 -120 {}
N 420 -30 560 -30 {}
T {as Cb1_p} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 30 0 1 {name=Msw1_n w=96u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -30 560 0 {}
N 560 30 560 60 {}
N 560 60 560 80 {}
C {lab_pin.sym} 560 80 0 1 {name=l10 lab=vss}
N 600 30 620 30 {}
T {as Msw1_p} 470 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -90 0 1 {name=Mpu1_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -90 560 -120 {}
N 560 -120 560 -140 {}
C {lab_pin.sym} 560 -140 0 1 {name=l11 lab=vdd}
N 560 -60 560 -30 {}
N 600 -90 620 -90 {}
N 620 -90 620 -30 {}
N 620 -30 620 30 {}
N 700 -30 620 -30 {}
C {lab_pin.sym} 700 -30 0 1 {name=l12 lab=band1}
T {as Mpu1_p} 640 -140 0 0 0.2 0.2 {}
C {iopin.sym} -700 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 450 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=tank_p}
C {iopin.sym} 300 -520 0 1 {name=p4 lab=tank_n}
C {ipin.sym} -60 -10 0 0 {name=p5 lab=vtune}
C {ipin.sym} -700 -30 0 0 {name=p6 lab=band1}
C {ipin.sym} -700 -330 0 0 {name=p7 lab=band0}
C {ipin.sym} 580 130 0 0 {name=p8 lab=ivco}
