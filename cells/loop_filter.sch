v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vcp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vc2}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vtune}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
T {fc 1.6 MHz with Icp 0.5 mA, Kvco 150 MHz/V, N 32} -600 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=21.5u l=21.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {0.7 pF, with the 4.5 pF vtune input C2/C1 = 19} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R2 w=2u l=34.45u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l3 lab=vcp}
C {lab_pin.sym} 200 -70 0 1 {name=l4 lab=vc2}
T {4.5 k, zero at 0.36 MHz} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2_1 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=vc2}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=vss}
T {98 pF as 14 cmim of 7 pF, the largest cell} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2_2 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vc2}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2_3 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=vc2}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C2_4 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l11 lab=vc2}
C {lab_pin.sym} 760 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C2_5 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=vc2}
C {lab_pin.sym} 880 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2_6 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=vc2}
C {lab_pin.sym} 1000 30 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C2_7 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 lab=vc2}
C {lab_pin.sym} 1120 30 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2_8 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l19 lab=vc2}
C {lab_pin.sym} 400 230 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C2_9 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l21 lab=vc2}
C {lab_pin.sym} 520 230 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=C2_10 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l23 lab=vc2}
C {lab_pin.sym} 640 230 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 200 0 0 {name=C2_11 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l25 lab=vc2}
C {lab_pin.sym} 760 230 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 200 0 0 {name=C2_12 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 880 170 0 1 {name=l27 lab=vc2}
C {lab_pin.sym} 880 230 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C2_13 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l29 lab=vc2}
C {lab_pin.sym} 1000 230 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=C2_14 w=68.2u l=68.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l31 lab=vc2}
C {lab_pin.sym} 1120 230 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R3 w=2u l=10.53u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 200 330 0 1 {name=l34 lab=vtune}
T {1.4 k, pole 25 MHz with the 4.5 pF vtune input} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} 0 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l37 lab=vtune}
C {lab_pin.sym} 0 430 0 1 {name=l38 lab=vss}
