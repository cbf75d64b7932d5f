v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -500 -200 -120 -200 {lab=vcp}
N -120 -200 80 -200 {lab=vcp}
N 80 -200 320 -200 {lab=vcp}
N 320 -200 1600 -200 {lab=vcp}
N -120 -200 -120 -170 {lab=vcp}
N 80 -200 80 -170 {lab=vcp}
N 320 -200 320 -170 {lab=vcp}
N 1600 -200 1600 -170 {lab=vcp}
N 320 -110 320 -80 {lab=vc2}
N 320 -80 810 -80 {lab=vc2}
N 810 -80 1300 -80 {lab=vc2}
N 1300 -80 1400 -80 {lab=vc2}
N 810 -80 810 -40 {lab=vc2}
N 810 -40 810 80 {lab=vc2}
N 810 80 810 200 {lab=vc2}
N 810 200 810 320 {lab=vc2}
N 810 320 810 440 {lab=vc2}
N 810 440 810 560 {lab=vc2}
N 810 560 810 680 {lab=vc2}
N 1300 -80 1300 -40 {lab=vc2}
N 1300 -40 1300 80 {lab=vc2}
N 1300 80 1300 200 {lab=vc2}
N 1300 200 1300 320 {lab=vc2}
N 1300 320 1300 440 {lab=vc2}
N 1300 440 1300 560 {lab=vc2}
N 1300 560 1300 680 {lab=vc2}
N 700 -30 700 -40 {lab=vc2}
N 700 -40 810 -40 {lab=vc2}
N 700 90 700 80 {lab=vc2}
N 700 80 810 80 {lab=vc2}
N 700 210 700 200 {lab=vc2}
N 700 200 810 200 {lab=vc2}
N 700 330 700 320 {lab=vc2}
N 700 320 810 320 {lab=vc2}
N 700 450 700 440 {lab=vc2}
N 700 440 810 440 {lab=vc2}
N 700 570 700 560 {lab=vc2}
N 700 560 810 560 {lab=vc2}
N 700 690 700 680 {lab=vc2}
N 700 680 810 680 {lab=vc2}
N 1190 -30 1190 -40 {lab=vc2}
N 1190 -40 1300 -40 {lab=vc2}
N 1190 90 1190 80 {lab=vc2}
N 1190 80 1300 80 {lab=vc2}
N 1190 210 1190 200 {lab=vc2}
N 1190 200 1300 200 {lab=vc2}
N 1190 330 1190 320 {lab=vc2}
N 1190 320 1300 320 {lab=vc2}
N 1190 450 1190 440 {lab=vc2}
N 1190 440 1300 440 {lab=vc2}
N 1190 570 1190 560 {lab=vc2}
N 1190 560 1300 560 {lab=vc2}
N 1190 690 1190 680 {lab=vc2}
N 1190 680 1300 680 {lab=vc2}
N 1600 -110 1600 -80 {lab=vtune}
N 1600 -80 1740 -80 {lab=vtune}
N 1740 -80 1840 -80 {lab=vtune}
N 1740 -80 1740 -50 {lab=vtune}
C {iopin.sym} -500 -200 0 1 {name=p1 lab=vcp}
C {iopin.sym} 1400 -80 0 0 {name=p2 lab=vc2}
C {iopin.sym} 1840 -80 0 0 {name=p3 lab=vtune}
C {iopin.sym} -500 -300 0 1 {name=p4 lab=vss}
T {fc 1.6 MHz with Icp 0.5 mA, Kvco 150 MHz/V, N 32} -500 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -120 -140 0 0 {name=C1 w=21.5u l=21.5u m=1 model=cap_cmim spiceprefix=X}
N -120 -110 -120 -90 {lab=vss}
C {lab_pin.sym} -120 -90 0 1 {name=l2 lab=vss}
T {0.7 pF, with the 4.5 pF vtune input C2/C1 = 19} -200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=R2 w=2u l=34.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
T {4.5 k, zero at 0.36 MHz} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C2_1 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 30 700 50 {lab=vss}
C {lab_pin.sym} 700 50 0 1 {name=l6 lab=vss}
T {98 pF as 14 cmim of 7 pF, the largest cell} 560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 120 0 0 {name=C2_2 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 150 700 170 {lab=vss}
C {lab_pin.sym} 700 170 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=C2_3 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 270 700 290 {lab=vss}
C {lab_pin.sym} 700 290 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 360 0 0 {name=C2_4 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 390 700 410 {lab=vss}
C {lab_pin.sym} 700 410 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 480 0 0 {name=C2_5 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 510 700 530 {lab=vss}
C {lab_pin.sym} 700 530 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C2_6 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 630 700 650 {lab=vss}
C {lab_pin.sym} 700 650 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 720 0 0 {name=C2_7 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 700 750 700 770 {lab=vss}
C {lab_pin.sym} 700 770 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 0 0 0 {name=C2_8 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 30 1190 50 {lab=vss}
C {lab_pin.sym} 1190 50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 120 0 0 {name=C2_9 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 150 1190 170 {lab=vss}
C {lab_pin.sym} 1190 170 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 240 0 0 {name=C2_10 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 270 1190 290 {lab=vss}
C {lab_pin.sym} 1190 290 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 360 0 0 {name=C2_11 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 390 1190 410 {lab=vss}
C {lab_pin.sym} 1190 410 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 480 0 0 {name=C2_12 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 510 1190 530 {lab=vss}
C {lab_pin.sym} 1190 530 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 600 0 0 {name=C2_13 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 630 1190 650 {lab=vss}
C {lab_pin.sym} 1190 650 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1190 720 0 0 {name=C2_14 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
N 1190 750 1190 770 {lab=vss}
C {lab_pin.sym} 1190 770 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -140 0 0 {name=R3 w=2u l=10.53u m=1 b=0 model=rppd body=vss spiceprefix=X}
T {1.4 k, pole 25 MHz with the 4.5 pF vtune input} 1560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 -140 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
N 80 -110 80 -90 {lab=vss}
C {lab_pin.sym} 80 -90 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1740 -20 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
N 1740 10 1740 30 {lab=vss}
C {lab_pin.sym} 1740 30 0 1 {name=l38 lab=vss}
