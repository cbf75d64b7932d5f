v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand gate} 60 -190 0 0 0.3 0.3 {}
T {driver} 360 -190 0 0 0.3 0.3 {}
T {with en low the nmos stack is open, so a reference resting mid-supply draws no current} 60 220 0 0 0.2 0.2 {}
N -100 -80 40 -80 {lab=ref}
N 40 -80 80 -80 {lab=ref}
N 40 -80 40 40 {lab=ref}
N 40 40 80 40 {lab=ref}
N -100 140 0 140 {lab=en}
N 0 140 80 140 {lab=en}
N 0 140 0 -140 {lab=en}
N 0 -140 180 -140 {lab=en}
N 180 -140 180 -80 {lab=en}
N 180 -80 200 -80 {lab=en}
N 120 -50 120 -20 {lab=nand}
N 240 -50 240 -20 {lab=nand}
N 120 -20 240 -20 {lab=nand}
N 120 -20 120 10 {lab=nand}
N 240 -20 320 -20 {lab=nand}
N 320 -80 320 -20 {lab=nand}
N 320 -20 320 40 {lab=nand}
N 320 -80 360 -80 {lab=nand}
N 320 40 360 40 {lab=nand}
N 120 70 120 110 {lab=stack}
N 400 -50 400 -20 {lab=ref_gated}
N 400 -20 400 10 {lab=ref_gated}
N 400 -20 480 -20 {lab=ref_gated}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 140 0 0 {name=p3 lab=en}
C {ipin.sym} -100 -80 0 0 {name=p4 lab=ref}
C {opin.sym} 480 -20 0 0 {name=p5 lab=ref_gated}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=Mref_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -80 0 1 {name=l2 lab=vdd}
T {1u, parallel pull-up} 130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -80 0 0 {name=Men_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -110 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 240 -80 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=Mref_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 40 0 1 {name=l5 lab=vss}
T {2u, series pair matches the pull-up} 130 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=Men_n w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 120 140 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=Mdrive_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -110 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 400 -80 0 1 {name=l9 lab=vdd}
T {2u, drives the pfd and the counter's flops} 410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=Mdrive_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 400 40 0 1 {name=l11 lab=vss}
