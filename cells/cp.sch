v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=up}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=start}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=icp}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=iamp}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=vpre}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=vcp}
C {iopin.sym} -600 -270 0 0 {name=p12 lab=vc2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M1 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l1 lab=icp}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=icp}
C {lab_pin.sym} -380 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l4 lab=vss}
T {50 uA reference, 1/10 of the down source} -360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 300 0 0 {name=M2 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 270 0 0 {name=l5 lab=pref}
C {lab_pin.sym} -270 300 0 0 {name=l6 lab=icp}
C {lab_pin.sym} -230 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -230 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=M3 l=1u w=120u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -270 -300 0 0 {name=l10 lab=pref}
C {lab_pin.sym} -230 -270 0 0 {name=l11 lab=pref}
C {lab_pin.sym} -230 -300 0 0 {name=l12 lab=vdd}
T {20u fingers as the up source} -210 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=1u w=1140u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=psrc}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vdd}
T {57 fingers for 9.5x, which centres the mismatch over 0.3 to 0.85 V} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=4u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=nsrc}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=icp}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {0.5 mA, L 4u for output resistance} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=M6 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 0 {name=l21 lab=psrc}
C {lab_pin.sym} -120 -150 0 0 {name=l22 lab=up}
C {lab_pin.sym} -80 -120 0 0 {name=l23 lab=idle}
C {lab_pin.sym} -80 -150 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M7 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l25 lab=psrc}
C {lab_pin.sym} 80 -150 0 1 {name=l26 lab=upb}
C {lab_pin.sym} 120 -120 0 1 {name=l27 lab=vcp}
C {lab_pin.sym} 120 -150 0 1 {name=l28 lab=vdd}
T {30 mV at 0.5 mA} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=M8 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 0 {name=l29 lab=idle}
C {lab_pin.sym} -120 150 0 0 {name=l30 lab=dnb}
C {lab_pin.sym} -80 180 0 0 {name=l31 lab=nsrc}
C {lab_pin.sym} -80 150 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M9 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l33 lab=vcp}
C {lab_pin.sym} 80 150 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 120 180 0 1 {name=l35 lab=nsrc}
C {lab_pin.sym} 120 150 0 1 {name=l36 lab=vss}
T {20 mV at 0.5 mA} 140 100 0 0 0.2 0.2 {}
C {code_shown.sym} -100 450 0 0 {name=s1 only_toplevel=false value="xamp vdd vss vcp idle iamp cp_amp"}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 -200 0 1 {name=l38 lab=start}
C {lab_pin.sym} 520 -170 0 1 {name=l39 lab=startb}
C {lab_pin.sym} 520 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=startb}
C {lab_pin.sym} 480 200 0 1 {name=l42 lab=start}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=M12 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l45 lab=vcp}
C {lab_pin.sym} 680 150 0 1 {name=l46 lab=startb}
C {lab_pin.sym} 720 180 0 1 {name=l47 lab=vpre}
C {lab_pin.sym} 720 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l49 lab=vpre}
C {lab_pin.sym} 680 -150 0 1 {name=l50 lab=start}
C {lab_pin.sym} 720 -120 0 1 {name=l51 lab=vcp}
C {lab_pin.sym} 720 -150 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M14 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l53 lab=vc2}
C {lab_pin.sym} 880 150 0 1 {name=l54 lab=startb}
C {lab_pin.sym} 920 180 0 1 {name=l55 lab=vpre}
C {lab_pin.sym} 920 150 0 1 {name=l56 lab=vss}
T {98 pF from 0 V to vpre in 80 ns} 940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M15 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l57 lab=vpre}
C {lab_pin.sym} 880 -150 0 1 {name=l58 lab=start}
C {lab_pin.sym} 920 -120 0 1 {name=l59 lab=vc2}
C {lab_pin.sym} 920 -150 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 300 30 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l63 lab=idle}
C {lab_pin.sym} 400 30 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 -300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l65 lab=psrc}
C {lab_pin.sym} 300 -270 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l67 lab=nsrc}
C {lab_pin.sym} 300 330 0 1 {name=l68 lab=vss}
