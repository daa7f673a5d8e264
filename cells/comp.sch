v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=CK}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=D}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=DB}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=VDDD}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {IB diode, 10 uA at 0.5 uA/um} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPM l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=NB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {2 uA into the tail reference} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB l=2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=NB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {tail reference diode, 2 uA} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNT l=2u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {preamplifier tail, 8 uA, four fingers like the diode, 0.15 V at ss} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MA l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=OM}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {input pair, 4 uA, Vgs under 0.45 V, 16 um2 for offset} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=OP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {input pair, 4 uA} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RA w=0.5u l=146u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=OM}
T {75 k load, gain near 5} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RB w=0.5u l=146u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 400 330 0 0 {name=l28 lab=OP}
T {75 k load, outputs 0.3 V below VDDA} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=TS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=VSS}
T {latch tail, on while CK is high} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 lab=DI1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=OP}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 lab=TS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=VSS}
T {latch input, takes the preamplifier output} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 lab=DI2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=OM}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l39 lab=TS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=VSS}
T {latch input} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 lab=LO1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=LO2}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l43 lab=DI1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 lab=VSS}
T {regenerative pair} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 lab=LO2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=LO1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=DI2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {regenerative pair} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l49 lab=LO1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=LO2}
C {devices/lab_pin.sym} 420 570 0 1 {name=l51 lab=VDDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 lab=VDDD}
T {regenerative pair} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l53 lab=LO2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=LO1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l55 lab=VDDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 lab=VDDD}
T {regenerative pair} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l57 lab=LO1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=CK}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l59 lab=VDDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=VDDD}
T {reset while CK is low} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l61 lab=LO2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l62 lab=CK}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l63 lab=VDDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l64 lab=VDDD}
T {reset while CK is low} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l65 lab=DI1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=CK}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l67 lab=VDDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l68 lab=VDDD}
T {reset of the inner node, no memory} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l69 lab=DI2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=CK}
C {devices/lab_pin.sym} 20 870 0 1 {name=l71 lab=VDDD}
C {devices/lab_pin.sym} 20 900 0 1 {name=l72 lab=VDDD}
T {reset of the inner node} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l73 lab=S1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l74 lab=LO1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l75 lab=VDDD}
C {devices/lab_pin.sym} 420 900 0 1 {name=l76 lab=VDDD}
T {buffer, keeps the SR state off the latch nodes} 440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l77 lab=S1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l78 lab=LO1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l80 lab=VSS}
T {buffer} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l81 lab=S2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l82 lab=LO2}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l83 lab=VDDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l84 lab=VDDD}
T {buffer, same load on both latch nodes} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l85 lab=S2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l86 lab=LO2}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l88 lab=VSS}
T {buffer} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l89 lab=PD1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l90 lab=S2}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l91 lab=VDDD}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l92 lab=VDDD}
T {SR latch, NOR} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l93 lab=D}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=DB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l95 lab=PD1}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l96 lab=VDDD}
T {SR latch, NOR} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l97 lab=D}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l98 lab=S2}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l100 lab=VSS}
T {SR latch, S2 high clears D} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l101 lab=D}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l102 lab=DB}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l104 lab=VSS}
T {SR latch} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l105 lab=PD2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 lab=S1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l107 lab=VDDD}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l108 lab=VDDD}
T {SR latch, NOR} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l109 lab=DB}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l110 lab=D}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l111 lab=PD2}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l112 lab=VDDD}
T {SR latch, NOR} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l113 lab=DB}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l114 lab=S1}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l116 lab=VSS}
T {SR latch, S1 high sets D} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l117 lab=DB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 lab=D}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l120 lab=VSS}
T {SR latch} 40 1545 0 0 0.2 0.2 {}
