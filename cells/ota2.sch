v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=P1}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=P1B}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=P2}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=P2B}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=VDDD}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {IB diode, 10 uA at 0.5 uA/um} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPM l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l5 lab=VCN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDA}
T {5 uA into the NMOS bias string} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=VCN}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=VBN}
T {34 k, sinks see 0.17 V at tt; I R1 doubles from ss_cold to ff_hot, so more would clip the outputs low at ff_hot} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=VBN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=VSS}
T {sink reference, 5 uA at the sink density} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPD l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=PD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=PD}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l18 lab=VDDA}
T {replica of the top sources, 5 uA} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 lab=PD}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l20 lab=VCP}
T {49 k, 0.25 V of Vds for the top sources} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNS l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=VCP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
T {5 uA for the PMOS cascode bias} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPT l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 420 270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 420 300 0 1 {name=l28 lab=VDDA}
T {tail, 12 uA, 0.2 V at ss} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 1 {name=l29 lab=FN}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=INP}
C {devices/lab_pin.sym} 820 270 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=TAIL}
T {input pair, 6 uA, weak inversion for gm} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l33 lab=FP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=TAIL}
T {input pair, body at the tail for headroom} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN1 l=2u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l37 lab=FN}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l38 lab=CMC}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l40 lab=VSS}
T {folding sink, 14 uA, gate set by the CMFB} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN2 l=2u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l41 lab=FP}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l42 lab=CMC}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 lab=VSS}
T {folding sink, L 2 um for output resistance} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=FN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {NMOS cascode, 8 uA} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l50 lab=VCN}
C {devices/lab_pin.sym} 420 630 0 1 {name=l51 lab=FP}
C {devices/lab_pin.sym} 420 600 0 1 {name=l52 lab=VSS}
T {NMOS cascode, 8 uA} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l53 lab=OUTN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=VCP}
C {devices/lab_pin.sym} 820 570 0 1 {name=l55 lab=SN}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 lab=VDDA}
T {PMOS cascode, 8 uA} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=VCP}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l59 lab=SP}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=VDDA}
T {PMOS cascode, 8 uA} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP5 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l61 lab=SN}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l62 lab=IB}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l64 lab=VDDA}
T {top source, 8 uA from IB} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP6 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l65 lab=SP}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=IB}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l68 lab=VDDA}
T {top source, 8 uA from IB} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CC1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l70 lab=CMC}
T {CMFB sense, 97 fF} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CC2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 400 930 0 0 {name=l72 lab=CMC}
T {CMFB sense, 97 fF} 440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CS1 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l73 lab=AP}
C {devices/lab_pin.sym} 800 930 0 0 {name=l74 lab=BP}
T {CMFB refresh, 30 fF keeps the SC load above 6 Mohm} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CS2 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l75 lab=AN}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l76 lab=BN}
T {CMFB refresh, 30 fF} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=S1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l77 lab=AP}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l78 lab=P1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l79 lab=VCM}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l80 lab=VSS}
T {long-L gate at 0.6 V} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=S1P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l81 lab=AP}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l82 lab=P1B}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l84 lab=VDDA}
T {long-L gate at 0.6 V} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=S2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l85 lab=AP}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 lab=P2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l88 lab=VSS}
T {long-L gate at the output} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=S2P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l89 lab=AP}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l90 lab=P2B}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l92 lab=VDDA}
T {long-L gate at the output} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=S3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l93 lab=BP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l94 lab=P1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l95 lab=VBN}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l96 lab=VSS}
T {single NMOS near 0.4 V} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=S4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l97 lab=BP}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l98 lab=P2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l99 lab=CMC}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l100 lab=VSS}
T {single NMOS near 0.4 V} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=S5N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l101 lab=AN}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l102 lab=P1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l103 lab=VCM}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l104 lab=VSS}
T {long-L gate at 0.6 V} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=S5P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l105 lab=AN}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l106 lab=P1B}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l107 lab=VCM}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l108 lab=VDDA}
T {long-L gate at 0.6 V} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=S6N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l109 lab=AN}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l110 lab=P2}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l111 lab=OUTN}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l112 lab=VSS}
T {long-L gate at the output} 40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=S6P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l113 lab=AN}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l114 lab=P2B}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l116 lab=VDDA}
T {long-L gate at the output} 440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=S7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l117 lab=BN}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l118 lab=P1}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l119 lab=VBN}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l120 lab=VSS}
T {single NMOS near 0.4 V} 840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=S8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l121 lab=BN}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l122 lab=P2}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l123 lab=CMC}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l124 lab=VSS}
T {single NMOS near 0.4 V} 1240 1545 0 0 0.2 0.2 {}
