v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=T0}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=T1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=T2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=T3}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=T4}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=T5}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=OUTN}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VDDD}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, 16 units} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MS0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit source, 1 % match} 320 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=S0}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MS1 l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 source, 2 units} 680 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=S1}
C {devices/lab_pin.sym} 700 0 0 1 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MS2 l=8u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 source, 4 units} 1040 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=S2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MS3 l=8u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 source, 8 units} 1400 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 lab=S3}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS4 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 source, 16 units} 1760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l21 lab=S4}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MS5 l=8u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5 source, 32 units} 2120 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l25 lab=S5}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 to OUTP, scaled with the bit} -40 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} -20 240 0 1 {name=l30 lab=T0B}
C {devices/lab_pin.sym} 20 210 0 0 {name=l31 lab=S0}
C {devices/lab_pin.sym} 20 240 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 240 0 0 {name=MN0 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 to OUTN, scaled with the bit} 320 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 270 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 340 240 0 1 {name=l34 lab=T0}
C {devices/lab_pin.sym} 380 210 0 0 {name=l35 lab=S0}
C {devices/lab_pin.sym} 380 240 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 to OUTP, scaled with the bit} 680 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 270 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 700 240 0 1 {name=l38 lab=T1B}
C {devices/lab_pin.sym} 740 210 0 0 {name=l39 lab=S1}
C {devices/lab_pin.sym} 740 240 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 240 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 to OUTN, scaled with the bit} 1040 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l42 lab=T1}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l43 lab=S1}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 to OUTP, scaled with the bit} 1400 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l46 lab=T2B}
C {devices/lab_pin.sym} 1460 210 0 0 {name=l47 lab=S2}
C {devices/lab_pin.sym} 1460 240 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 240 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 to OUTN, scaled with the bit} 1760 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l49 lab=OUTN}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l50 lab=T2}
C {devices/lab_pin.sym} 1820 210 0 0 {name=l51 lab=S2}
C {devices/lab_pin.sym} 1820 240 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 240 0 0 {name=MP3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 to OUTP, scaled with the bit} 2120 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 2140 240 0 1 {name=l54 lab=T3B}
C {devices/lab_pin.sym} 2180 210 0 0 {name=l55 lab=S3}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MN3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 to OUTN, scaled with the bit} -40 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 510 0 0 {name=l57 lab=OUTN}
C {devices/lab_pin.sym} -20 480 0 1 {name=l58 lab=T3}
C {devices/lab_pin.sym} 20 450 0 0 {name=l59 lab=S3}
C {devices/lab_pin.sym} 20 480 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=MP4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 to OUTP, scaled with the bit} 320 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 510 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 340 480 0 1 {name=l62 lab=T4B}
C {devices/lab_pin.sym} 380 450 0 0 {name=l63 lab=S4}
C {devices/lab_pin.sym} 380 480 0 0 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MN4 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 to OUTN, scaled with the bit} 680 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 510 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 700 480 0 1 {name=l66 lab=T4}
C {devices/lab_pin.sym} 740 450 0 0 {name=l67 lab=S4}
C {devices/lab_pin.sym} 740 480 0 0 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MP5 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5 to OUTP, scaled with the bit} 1040 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l70 lab=T5B}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l71 lab=S5}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MN5 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5 to OUTN, scaled with the bit} 1400 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l74 lab=T5}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l75 lab=S5}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} 1760 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l77 lab=T0B}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l78 lab=T0}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 480 0 0 {name=MJ0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} 2120 530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l81 lab=T0B}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l82 lab=T0}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} -40 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l85 lab=T1B}
C {devices/lab_pin.sym} -20 720 0 1 {name=l86 lab=T1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 720 0 0 {name=MJ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} 320 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 750 0 0 {name=l89 lab=T1B}
C {devices/lab_pin.sym} 340 720 0 1 {name=l90 lab=T1}
C {devices/lab_pin.sym} 380 690 0 0 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 380 720 0 0 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} 680 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 690 0 0 {name=l93 lab=T2B}
C {devices/lab_pin.sym} 700 720 0 1 {name=l94 lab=T2}
C {devices/lab_pin.sym} 740 750 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 720 0 0 {name=MJ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} 1040 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l97 lab=T2B}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l98 lab=T2}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l99 lab=VDDD}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l100 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} 1400 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l101 lab=T3B}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l102 lab=T3}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MJ3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} 1760 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l105 lab=T3B}
C {devices/lab_pin.sym} 1780 720 0 1 {name=l106 lab=T3}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l107 lab=VDDD}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l108 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 720 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} 2120 770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l109 lab=T4B}
C {devices/lab_pin.sym} 2140 720 0 1 {name=l110 lab=T4}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MJ4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} -40 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 990 0 0 {name=l113 lab=T4B}
C {devices/lab_pin.sym} -20 960 0 1 {name=l114 lab=T4}
C {devices/lab_pin.sym} 20 930 0 0 {name=l115 lab=VDDD}
C {devices/lab_pin.sym} 20 960 0 0 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=MI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit inverter} 320 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 930 0 0 {name=l117 lab=T5B}
C {devices/lab_pin.sym} 340 960 0 1 {name=l118 lab=T5}
C {devices/lab_pin.sym} 380 990 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 380 960 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MJ5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit inverter} 680 1010 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 990 0 0 {name=l121 lab=T5B}
C {devices/lab_pin.sym} 700 960 0 1 {name=l122 lab=T5}
C {devices/lab_pin.sym} 740 930 0 0 {name=l123 lab=VDDD}
C {devices/lab_pin.sym} 740 960 0 0 {name=l124 lab=VDDD}
