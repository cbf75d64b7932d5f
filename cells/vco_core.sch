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
N 200 450 920 450 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 1 {name=Mtail w=160u l=1u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 230 0 270 {}
N 0 300 0 330 {}
N 0 330 0 450 {}
N 40 300 200 300 {}
N 200 300 360 300 {}
N 360 300 600 300 {}
N 600 300 700 300 {}
T {10 x Mdiode, 2 mA; 160 um2 of gate
for its own flicker noise} -250 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 360 0 0 {name=Cfilt w=28.5e-6 l=28.5e-6 m=8 model=cap_cmim spiceprefix=X}
N 200 300 200 330 {}
N 200 390 200 450 {}
T {10 pF, eight plates} 215 392 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 240 0 0 {name=Rfilt w=0.5u l=900u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 700 210 700 180 {}
N 700 270 700 300 {}
T {2.4 Mohm: pole near 6 kHz, its
own noise 17 pA at the tail} 720 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 1 {name=Mbypass_n w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 360 210 360 180 {}
N 360 270 360 300 {}
N 360 240 340 240 {}
C {lab_pin.sym} 340 240 0 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 1 {name=Mbypass_p w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 210 600 180 {}
N 600 270 600 300 {}
N 600 240 600 210 {}
T {short Rfilt until start, so the
filter charges within the start-up;
well on ivco, because at 1.08 V
body effect left it nearly off} 720 300 0 0 0.2 0.2 {}
N 360 180 600 180 {}
N 600 180 700 180 {}
N 700 180 920 180 {}
T {start buffer} 400 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 550 0 0 {name=Mstartb_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 550 460 520 {}
N 460 520 460 500 {}
C {lab_pin.sym} 460 500 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 0 {name=Mstartb_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 640 460 670 {}
N 460 670 460 690 {}
C {lab_pin.sym} 460 690 0 1 {name=l15 lab=vss}
N 460 580 460 595 {}
N 460 595 460 610 {}
N 420 550 420 595 {}
N 420 595 420 640 {}
N 380 595 420 595 {}
N 460 595 490 595 {}
N 490 595 580 595 {}
N 490 595 490 240 {}
N 400 240 490 240 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 550 0 0 {name=Mstartd_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 550 620 520 {}
N 620 520 620 500 {}
C {lab_pin.sym} 620 500 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=Mstartd_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 640 620 670 {}
N 620 670 620 690 {}
C {lab_pin.sym} 620 690 0 1 {name=l17 lab=vss}
N 620 580 620 595 {}
N 620 595 620 610 {}
N 580 550 580 595 {}
N 580 595 580 640 {}
N 620 595 660 595 {}
N 660 595 660 240 {}
N 640 240 660 240 {}
T {2 fF on start} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=Mdiode w=16u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 330 920 360 {}
N 920 360 920 450 {}
N 920 270 920 300 {}
N 920 270 860 270 {}
N 860 270 860 330 {}
N 860 330 880 330 {}
N 920 180 920 270 {}
N 920 130 920 180 {}
N 860 130 920 130 {}
T {200 uA reference} 940 380 0 0 0.2 0.2 {}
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
C {ipin.sym} 860 130 0 0 {name=p8 lab=ivco}
C {ipin.sym} 380 595 0 0 {name=p9 lab=start}
