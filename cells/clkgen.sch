v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CAL}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=D}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=P1B}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=P2B}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=P1D}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=P2D}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=SIN}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=SCAL}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=DP}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=DN}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=DPB}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=DNB}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=P1DB}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=P2DB}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=VDDD}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock input} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock input} 320 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase 1 gate, waits for F2} 1400 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase 1 gate, waits for F2} 1760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=N1}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l22 lab=F2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase 1 gate, waits for F2} 2120 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l25 lab=N1_S}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l26 lab=F2}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l27 lab=VDDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase 1 gate, waits for F2} 2480 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l30 lab=CKB}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l31 lab=N1_S}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P1B, CMFB gates} -40 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=P1B}
C {devices/lab_pin.sym} -20 240 0 1 {name=l34 lab=N1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P1B, CMFB gates} 320 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 270 0 0 {name=l37 lab=P1B}
C {devices/lab_pin.sym} 340 240 0 1 {name=l38 lab=N1}
C {devices/lab_pin.sym} 380 210 0 0 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 380 240 0 0 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=M11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P1, 0.2 pF of switches} 680 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 210 0 0 {name=l41 lab=P1}
C {devices/lab_pin.sym} 700 240 0 1 {name=l42 lab=P1B}
C {devices/lab_pin.sym} 740 270 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P1, 0.2 pF of switches} 1040 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l45 lab=P1}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l46 lab=P1B}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l47 lab=VDDD}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l48 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall, so P1D and SIN rise with P1} 1400 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l49 lab=P1DI}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l50 lab=P1}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=M14 l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 ns delay to P1D falling} 1760 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l53 lab=P1DI}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l54 lab=P1}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 240 0 0 {name=M15 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P1D, four bootstrap switches} 2120 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l57 lab=P1D}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l58 lab=P1DI}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 240 0 0 {name=M16 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P1D, four bootstrap switches} 2480 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l61 lab=P1D}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l62 lab=P1DI}
C {devices/lab_pin.sym} 2540 210 0 0 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 2540 240 0 0 {name=l64 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SIN = P1D and not CAL} -40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l65 lab=SIN}
C {devices/lab_pin.sym} -20 480 0 1 {name=l66 lab=P1DI}
C {devices/lab_pin.sym} 20 510 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SIN = P1D and not CAL} 320 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 450 0 0 {name=l69 lab=SIN}
C {devices/lab_pin.sym} 340 480 0 1 {name=l70 lab=CALQ}
C {devices/lab_pin.sym} 380 510 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SIN = P1D and not CAL} 680 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 510 0 0 {name=l73 lab=SIN_S}
C {devices/lab_pin.sym} 700 480 0 1 {name=l74 lab=CALQ}
C {devices/lab_pin.sym} 740 450 0 0 {name=l75 lab=VDDD}
C {devices/lab_pin.sym} 740 480 0 0 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SIN = P1D and not CAL} 1040 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l77 lab=SIN}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l78 lab=P1DI}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l79 lab=SIN_S}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l80 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SCAL = P1D and CAL} 1400 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l81 lab=SCAL}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l82 lab=P1DI}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SCAL = P1D and CAL} 1760 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l85 lab=SCAL}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l86 lab=CALB}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 480 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SCAL = P1D and CAL} 2120 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l89 lab=SCAL_S}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l90 lab=CALB}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 480 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SCAL = P1D and CAL} 2480 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 510 0 0 {name=l93 lab=SCAL}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l94 lab=P1DI}
C {devices/lab_pin.sym} 2540 450 0 0 {name=l95 lab=SCAL_S}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l96 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M25 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} -40 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=F1B}
C {devices/lab_pin.sym} -20 720 0 1 {name=l98 lab=P1D}
C {devices/lab_pin.sym} 20 750 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=M26 l=1.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 320 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 750 0 0 {name=l101 lab=F1B}
C {devices/lab_pin.sym} 340 720 0 1 {name=l102 lab=P1D}
C {devices/lab_pin.sym} 380 690 0 0 {name=l103 lab=VDDD}
C {devices/lab_pin.sym} 380 720 0 0 {name=l104 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=M27 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 680 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 690 0 0 {name=l105 lab=F1}
C {devices/lab_pin.sym} 700 720 0 1 {name=l106 lab=F1B}
C {devices/lab_pin.sym} 740 750 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=M28 l=1.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 1040 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l109 lab=F1}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l110 lab=F1B}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l111 lab=VDDD}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l112 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase 2 gate, waits for F1} 1400 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l113 lab=N2}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l114 lab=CLK}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 720 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {phase 2 gate, waits for F1} 1760 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l117 lab=N2}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l118 lab=F1}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 720 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase 2 gate, waits for F1} 2120 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l121 lab=N2_S}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l122 lab=F1}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l123 lab=VDDD}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 720 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {phase 2 gate, waits for F1} 2480 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l125 lab=N2}
C {devices/lab_pin.sym} 2500 720 0 1 {name=l126 lab=CLK}
C {devices/lab_pin.sym} 2540 690 0 0 {name=l127 lab=N2_S}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l128 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P2B, CMFB gates} -40 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 930 0 0 {name=l129 lab=P2B}
C {devices/lab_pin.sym} -20 960 0 1 {name=l130 lab=N2}
C {devices/lab_pin.sym} 20 990 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 960 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2B, CMFB gates} 320 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 990 0 0 {name=l133 lab=P2B}
C {devices/lab_pin.sym} 340 960 0 1 {name=l134 lab=N2}
C {devices/lab_pin.sym} 380 930 0 0 {name=l135 lab=VDDD}
C {devices/lab_pin.sym} 380 960 0 0 {name=l136 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=M35 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P2, 0.2 pF of switches} 680 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 930 0 0 {name=l137 lab=P2}
C {devices/lab_pin.sym} 700 960 0 1 {name=l138 lab=P2B}
C {devices/lab_pin.sym} 740 990 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 740 960 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=M36 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2, 0.2 pF of switches} 1040 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l141 lab=P2}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l142 lab=P2B}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l143 lab=VDDD}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l144 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast fall, so P2D and DP, DN rise with P2} 1400 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l145 lab=P2DI}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l146 lab=P2}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=M38 l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 ns delay to P2D falling} 1760 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l149 lab=P2DI}
C {devices/lab_pin.sym} 1780 960 0 1 {name=l150 lab=P2}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l151 lab=VDDD}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l152 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=M39 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P2D, four bootstrap switches} 2120 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l153 lab=P2D}
C {devices/lab_pin.sym} 2140 960 0 1 {name=l154 lab=P2DI}
C {devices/lab_pin.sym} 2180 990 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 960 0 0 {name=M40 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2D, four bootstrap switches} 2480 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 990 0 0 {name=l157 lab=P2D}
C {devices/lab_pin.sym} 2500 960 0 1 {name=l158 lab=P2DI}
C {devices/lab_pin.sym} 2540 930 0 0 {name=l159 lab=VDDD}
C {devices/lab_pin.sym} 2540 960 0 0 {name=l160 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverse} -40 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l161 lab=DB}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l162 lab=D}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverse} 320 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l165 lab=DB}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l166 lab=D}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l167 lab=VDDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l168 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DP = P2D and D} 680 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l169 lab=DP}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l170 lab=P2DI}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DP = P2D and D} 1040 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l173 lab=DP}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l174 lab=DB}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DP = P2D and D} 1400 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l177 lab=DP_S}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l178 lab=DB}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l179 lab=VDDD}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l180 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DP = P2D and D} 1760 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l181 lab=DP}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l182 lab=P2DI}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l183 lab=DP_S}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DN = P2D and not D} 2120 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1170 0 0 {name=l185 lab=DN}
C {devices/lab_pin.sym} 2140 1200 0 1 {name=l186 lab=P2DI}
C {devices/lab_pin.sym} 2180 1230 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DN = P2D and not D} 2480 1250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l189 lab=DN}
C {devices/lab_pin.sym} 2500 1200 0 1 {name=l190 lab=D}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DN = P2D and not D} -40 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l193 lab=DN_S}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l194 lab=D}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l195 lab=VDDD}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l196 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DN = P2D and not D} 320 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1470 0 0 {name=l197 lab=DN}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l198 lab=P2DI}
C {devices/lab_pin.sym} 380 1410 0 0 {name=l199 lab=DN_S}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l200 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DPB, reference PMOS} 680 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1410 0 0 {name=l201 lab=DPB}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l202 lab=DP}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1440 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DPB, reference PMOS} 1040 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l205 lab=DPB}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l206 lab=DP}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l207 lab=VDDD}
C {devices/lab_pin.sym} 1100 1440 0 0 {name=l208 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1440 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DNB, reference PMOS} 1400 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 1410 0 0 {name=l209 lab=DNB}
C {devices/lab_pin.sym} 1420 1440 0 1 {name=l210 lab=DN}
C {devices/lab_pin.sym} 1460 1470 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1440 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DNB, reference PMOS} 1760 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l213 lab=DNB}
C {devices/lab_pin.sym} 1780 1440 0 1 {name=l214 lab=DN}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l215 lab=VDDD}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l216 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1440 0 0 {name=M55 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} 2120 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1410 0 0 {name=l217 lab=F2B}
C {devices/lab_pin.sym} 2140 1440 0 1 {name=l218 lab=P2D}
C {devices/lab_pin.sym} 2180 1470 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2180 1440 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1440 0 0 {name=M56 l=1.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 2480 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 1470 0 0 {name=l221 lab=F2B}
C {devices/lab_pin.sym} 2500 1440 0 1 {name=l222 lab=P2D}
C {devices/lab_pin.sym} 2540 1410 0 0 {name=l223 lab=VDDD}
C {devices/lab_pin.sym} 2540 1440 0 0 {name=l224 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=M57 l=1.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {non-overlap delay} -40 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l225 lab=F2}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l226 lab=F2B}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1680 0 0 {name=M58 l=1.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {non-overlap delay} 320 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l229 lab=F2}
C {devices/lab_pin.sym} 340 1680 0 1 {name=l230 lab=F2B}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l231 lab=VDDD}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1680 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch input} 680 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l233 lab=CALX}
C {devices/lab_pin.sym} 700 1680 0 1 {name=l234 lab=P2}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l235 lab=CAL}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1680 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch input} 1040 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 1710 0 0 {name=l237 lab=CALX}
C {devices/lab_pin.sym} 1060 1680 0 1 {name=l238 lab=P2B}
C {devices/lab_pin.sym} 1100 1650 0 0 {name=l239 lab=CAL}
C {devices/lab_pin.sym} 1100 1680 0 0 {name=l240 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1680 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch} 1400 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l241 lab=CALB}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l242 lab=CALX}
C {devices/lab_pin.sym} 1460 1710 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1680 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch} 1760 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1710 0 0 {name=l245 lab=CALB}
C {devices/lab_pin.sym} 1780 1680 0 1 {name=l246 lab=CALX}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l247 lab=VDDD}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l248 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1680 0 0 {name=M63 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, the gate overdrives it in phase 2} 2120 1730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 1650 0 0 {name=l249 lab=CALX}
C {devices/lab_pin.sym} 2140 1680 0 1 {name=l250 lab=CALB}
C {devices/lab_pin.sym} 2180 1710 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 2180 1680 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M65 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, the gate overdrives it in phase 2} -40 1970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l257 lab=CALX}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l258 lab=CALB}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l259 lab=VDDD}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l260 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latched CAL} 680 1970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 1890 0 0 {name=l265 lab=CALQ}
C {devices/lab_pin.sym} 700 1920 0 1 {name=l266 lab=CALB}
C {devices/lab_pin.sym} 740 1950 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 740 1920 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1920 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latched CAL} 1040 1970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 1950 0 0 {name=l269 lab=CALQ}
C {devices/lab_pin.sym} 1060 1920 0 1 {name=l270 lab=CALB}
C {devices/lab_pin.sym} 1100 1890 0 0 {name=l271 lab=VDDD}
C {devices/lab_pin.sym} 1100 1920 0 0 {name=l272 lab=VDDD}
T {DELAYED COMPLEMENTS} 2960 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P1DB, PMOS halves of four gates, rises after P1D falls} 2960 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l301 lab=P1DB}
C {devices/lab_pin.sym} 2980 240 0 1 {name=l302 lab=P1D}
C {devices/lab_pin.sym} 3020 270 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 240 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P1DB, 160 fF of gates in 0.5 ns} 3320 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 270 0 0 {name=l305 lab=P1DB}
C {devices/lab_pin.sym} 3340 240 0 1 {name=l306 lab=P1D}
C {devices/lab_pin.sym} 3380 210 0 0 {name=l307 lab=VDDD}
C {devices/lab_pin.sym} 3380 240 0 0 {name=l308 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {P2DB, PMOS halves of two gates, rises after P2D falls} 2960 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l309 lab=P2DB}
C {devices/lab_pin.sym} 2980 960 0 1 {name=l310 lab=P2D}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 960 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P2DB, same driver as P1DB} 3320 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 990 0 0 {name=l313 lab=P2DB}
C {devices/lab_pin.sym} 3340 960 0 1 {name=l314 lab=P2D}
C {devices/lab_pin.sym} 3380 930 0 0 {name=l315 lab=VDDD}
C {devices/lab_pin.sym} 3380 960 0 0 {name=l316 lab=VDDD}
