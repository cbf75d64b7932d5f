v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand gate} 60 -320 0 0 0.3 0.3 {}
T {driver} 460 -320 0 0 0.3 0.3 {}
T {with en low the nmos stack is open, so a reference resting mid-supply draws no current} 60 280 0 0 0.2 0.2 {}
N -100 -120 40 -120 {lab=ref}
N 40 -120 80 -120 {lab=ref}
N 40 -120 40 40 {lab=ref}
N 40 40 80 40 {lab=ref}
N -100 160 0 160 {lab=en}
N 0 160 80 160 {lab=en}
N 0 160 0 -240 {lab=en}
N 0 -240 260 -240 {lab=en}
N 260 -240 260 -120 {lab=en}
N 260 -120 280 -120 {lab=en}
N 120 -90 120 -40 {lab=nand}
N 120 -40 120 10 {lab=nand}
N 120 -40 320 -40 {lab=nand}
N 320 -90 320 -40 {lab=nand}
N 320 -40 440 -40 {lab=nand}
N 440 -40 440 -120 {lab=nand}
N 440 -120 480 -120 {lab=nand}
N 440 -40 440 40 {lab=nand}
N 440 40 480 40 {lab=nand}
N 120 70 120 130 {lab=stack}
N 520 -90 520 -10 {lab=ref_gated}
N 520 -10 520 10 {lab=ref_gated}
N 520 -10 640 -10 {lab=ref_gated}
N 120 -120 128 -120 {lab=vdd}
N 128 -120 128 -150 {lab=vdd}
N 128 -150 120 -150 {lab=vdd}
N 320 -120 328 -120 {lab=vdd}
N 328 -120 328 -150 {lab=vdd}
N 328 -150 320 -150 {lab=vdd}
N 120 40 128 40 {lab=vss}
N 128 40 128 160 {lab=vss}
N 120 160 128 160 {lab=vss}
N 128 160 128 190 {lab=vss}
N 128 190 120 190 {lab=vss}
N 520 -120 528 -120 {lab=vdd}
N 528 -120 528 -150 {lab=vdd}
N 528 -150 520 -150 {lab=vdd}
N 520 40 528 40 {lab=vss}
N 528 40 528 70 {lab=vss}
N 528 70 520 70 {lab=vss}
C {iopin.sym} -100 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 160 0 0 {name=p3 lab=en}
C {ipin.sym} -100 -120 0 0 {name=p4 lab=ref}
C {opin.sym} 640 -10 0 0 {name=p5 lab=ref_gated}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=Mref_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -150 120 -170 {lab=vdd}
C {lab_pin.sym} 120 -170 0 1 {name=l1 lab=vdd}
T {1u, parallel pull-up} 130 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=Men_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -150 320 -170 {lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mref_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u, series pair matches the pull-up} 140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=Men_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 190 120 210 {lab=vss}
C {lab_pin.sym} 120 210 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=Mdrive_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -150 520 -170 {lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l8 lab=vdd}
T {2u, drives the pfd and the counter's flops} 530 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=Mdrive_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 70 520 90 {lab=vss}
C {lab_pin.sym} 520 90 0 1 {name=l10 lab=vss}
