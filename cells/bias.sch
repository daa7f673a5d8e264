v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=IOTA1}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=IOTA2}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ICOMP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ITRIM}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core diode, 5 uA} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VN}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=VN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core, 4x M1} 320 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=VN}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=DEG}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets gm of M2 to about 1/R1} 680 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=DEG}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror diode} 1040 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l11 lab=VP}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=VP}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror} 1400 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l15 lab=VN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 lab=VP}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up kick into VP} 1760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l19 lab=VP}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l20 lab=KICK}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases the kick once VN is up} -40 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=KICK}
C {devices/lab_pin.sym} -20 240 0 1 {name=l24 lab=VN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, tens of nA once VN is up} 320 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 270 0 0 {name=l27 lab=KICK}
C {devices/lab_pin.sym} 340 240 0 1 {name=l28 lab=VN}
C {devices/lab_pin.sym} 380 210 0 0 {name=l29 lab=PULL}
C {devices/lab_pin.sym} 380 240 0 0 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second half of the pull-up} 680 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 270 0 0 {name=l31 lab=PULL}
C {devices/lab_pin.sym} 700 240 0 1 {name=l32 lab=VN}
C {devices/lab_pin.sym} 740 210 0 0 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 740 240 0 0 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 240 0 0 {name=M8 l=2u w=3.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PTAT half of IOTA1, 5.2 uA at tt} 1040 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l35 lab=IOTA1}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l36 lab=VN}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M9 l=2u w=7.35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA to ota2} 1400 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l39 lab=IOTA2}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l40 lab=VN}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M10 l=2u w=7.35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA to comp} 1760 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l43 lab=ICOMP}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l44 lab=VN}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M11 l=2u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PTAT share of the trim reference, 0.5 uA} -40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l47 lab=ITRIM}
C {devices/lab_pin.sym} -20 480 0 1 {name=l48 lab=VN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=M12 l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias of M13, 1 uA} 320 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 510 0 0 {name=l51 lab=VG}
C {devices/lab_pin.sym} 340 480 0 1 {name=l52 lab=VP}
C {devices/lab_pin.sym} 380 450 0 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 380 480 0 0 {name=l54 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Vgs reference} 680 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 450 0 0 {name=l55 lab=VG}
C {devices/lab_pin.sym} 700 480 0 1 {name=l56 lab=VR}
C {devices/lab_pin.sym} 740 510 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 740 480 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=M14 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {forces Vgs of M13 onto R2, 2.2 uA} 1040 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l59 lab=ITRIM}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l60 lab=VG}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l61 lab=VR}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 1440 480 0 0 {name=R2 w=0.5u l=207u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CTAT share, Vgs over R2} 1400 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l63 lab=VR}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M16 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CTAT half of IOTA1, 5.8 uA at tt, 6.9 uA at ss_cold} -40 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l65 lab=IOTA1}
C {devices/lab_pin.sym} -20 720 0 1 {name=l66 lab=VG}
C {devices/lab_pin.sym} 20 750 0 0 {name=l67 lab=VRO}
C {devices/lab_pin.sym} 20 720 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 360 720 0 0 {name=R3 w=0.5u l=77.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Vgs of M13 over R3, M14's current density} 320 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 690 0 0 {name=l69 lab=VRO}
C {devices/lab_pin.sym} 360 750 0 0 {name=l70 lab=VSS}
