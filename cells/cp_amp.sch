v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=in}
C {opin.sym} -600 -510 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=iamp}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l1 lab=iamp}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=iamp}
C {lab_pin.sym} -380 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l4 lab=vss}
T {20 uA reference, long L for the x32 load} -360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l5 lab=ntail}
C {lab_pin.sym} -270 300 0 0 {name=l6 lab=iamp}
C {lab_pin.sym} -230 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -230 300 0 0 {name=l8 lab=vss}
T {nmos pair tail 20 uA, Vdsat near 0.1 V} -210 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -120 300 0 0 {name=l10 lab=iamp}
C {lab_pin.sym} -80 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -80 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M4 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} -80 -270 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} -80 -300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M5 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -270 -300 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} -230 -270 0 0 {name=l19 lab=ptail}
C {lab_pin.sym} -230 -300 0 0 {name=l20 lab=vdd}
T {pmos pair tail 20 uA} -210 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M6 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=dn1}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=ntail}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
T {weak inversion, works from 0.45 V up at slow} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l25 lab=dn2}
C {lab_pin.sym} 130 100 0 1 {name=l26 lab=out}
C {lab_pin.sym} 170 130 0 1 {name=l27 lab=ntail}
C {lab_pin.sym} 170 100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=dn1}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=dn1}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 130 -200 0 1 {name=l34 lab=dn2}
C {lab_pin.sym} 170 -170 0 1 {name=l35 lab=dn2}
C {lab_pin.sym} 170 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M10 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l37 lab=ptail}
C {lab_pin.sym} 280 -100 0 1 {name=l38 lab=in}
C {lab_pin.sym} 320 -70 0 1 {name=l39 lab=dp1}
C {lab_pin.sym} 320 -100 0 1 {name=l40 lab=vdd}
T {weak inversion, works up to 0.58 V at slow} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=M11 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l41 lab=ptail}
C {lab_pin.sym} 430 -100 0 1 {name=l42 lab=out}
C {lab_pin.sym} 470 -70 0 1 {name=l43 lab=dp2}
C {lab_pin.sym} 470 -100 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=dp1}
C {lab_pin.sym} 280 200 0 1 {name=l46 lab=dp1}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l49 lab=dp2}
C {lab_pin.sym} 430 200 0 1 {name=l50 lab=dp2}
C {lab_pin.sym} 470 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 -200 0 1 {name=l54 lab=dn1}
C {lab_pin.sym} 620 -170 0 1 {name=l55 lab=xn}
C {lab_pin.sym} 620 -200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 580 200 0 1 {name=l58 lab=xn}
C {lab_pin.sym} 620 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l61 lab=o}
C {lab_pin.sym} 730 200 0 1 {name=l62 lab=xn}
C {lab_pin.sym} 770 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l64 lab=vss}
T {sinks the in-side nmos current} 790 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -200 0 0 {name=M17 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 730 -200 0 1 {name=l66 lab=dn2}
C {lab_pin.sym} 770 -170 0 1 {name=l67 lab=o}
C {lab_pin.sym} 770 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l69 lab=yp}
C {lab_pin.sym} 880 200 0 1 {name=l70 lab=dp1}
C {lab_pin.sym} 920 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M19 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 -200 0 1 {name=l74 lab=yp}
C {lab_pin.sym} 920 -170 0 1 {name=l75 lab=yp}
C {lab_pin.sym} 920 -200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -200 0 0 {name=M20 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1030 -200 0 1 {name=l78 lab=yp}
C {lab_pin.sym} 1070 -170 0 1 {name=l79 lab=o}
C {lab_pin.sym} 1070 -200 0 1 {name=l80 lab=vdd}
T {sources the in-side pmos current} 1090 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 200 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l81 lab=o}
C {lab_pin.sym} 1030 200 0 1 {name=l82 lab=dp2}
C {lab_pin.sym} 1070 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1070 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=M22 l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1230 -200 0 1 {name=l86 lab=o}
C {lab_pin.sym} 1270 -170 0 1 {name=l87 lab=out}
C {lab_pin.sym} 1270 -200 0 1 {name=l88 lab=vdd}
T {sources 1.1 mA with 0.2 V across at slow} 1290 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=M23 l=2u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l89 lab=out}
C {lab_pin.sym} 1230 200 0 1 {name=l90 lab=iamp}
C {lab_pin.sym} 1270 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1270 200 0 1 {name=l92 lab=vss}
T {0.64 mA class-A sink, above the 0.5 mA the pump needs} 1290 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 0 0 0 {name=C1 w=31.6u l=31.6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 1 {name=l93 lab=zc}
C {lab_pin.sym} 1150 30 0 1 {name=l94 lab=out}
T {1.5 pF Miller} 1190 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=1u l=1.66u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l95 lab=o}
C {lab_pin.sym} 1000 30 0 1 {name=l96 lab=zc}
T {500 ohm moves the Miller zero into the left half plane} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l97 lab=out}
C {lab_pin.sym} 1400 30 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 950 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 950 -30 0 1 {name=l99 lab=o}
C {lab_pin.sym} 950 30 0 1 {name=l100 lab=vss}
