v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 -30 2 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 2 1 {name=l4 lab=VDDA}
T {bias diode, sinks the 10 uA of IB} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MT w=27.5u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 30 2 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 280 -30 2 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 280 0 2 1 {name=l8 lab=VDDA}
T {tail, 5.5 x IB, 55 uA at tt, 0.27 V at ss_cold} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MS1 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 2 1 {name=l9 lab=VX1R}
C {devices/lab_pin.sym} 540 -30 2 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 540 0 2 1 {name=l12 lab=VDDA}
T {10 uA into the M2 replica} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MS2 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 2 1 {name=l13 lab=VB1}
C {devices/lab_pin.sym} 800 -30 2 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=IB}
C {devices/lab_pin.sym} 800 0 2 1 {name=l16 lab=VDDA}
T {10 uA into the load replica} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MS3 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 2 1 {name=l17 lab=VCN}
C {devices/lab_pin.sym} 1060 -30 2 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=IB}
C {devices/lab_pin.sym} 1060 0 2 1 {name=l20 lab=VDDA}
T {10 uA into the cascode bias string} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MRX w=1.45u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 2 1 {name=l21 lab=VX1R}
C {devices/lab_pin.sym} 20 190 2 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l23 lab=VX1R}
C {devices/lab_pin.sym} 20 160 2 1 {name=l24 lab=VSS}
T {M2 replica at 10 uA, sets the first-stage CM for 125 uA} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MRL w=30u l=4u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 130 2 1 {name=l25 lab=VB1}
C {devices/lab_pin.sym} 280 190 2 1 {name=l26 lab=SR}
C {devices/lab_pin.sym} 240 160 0 0 {name=l27 lab=VB1}
C {devices/lab_pin.sym} 280 160 2 1 {name=l28 lab=VSS}
T {load replica at 10 uA, CMFB1 reference} 240 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MRC w=62u l=0.7u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 130 2 1 {name=l29 lab=VCN}
C {devices/lab_pin.sym} 540 190 2 1 {name=l30 lab=NCS}
C {devices/lab_pin.sym} 500 160 0 0 {name=l31 lab=VCN}
C {devices/lab_pin.sym} 540 160 2 1 {name=l32 lab=VSS}
T {cascode replica at half the density, cascode sources 20 mV under NCS} 500 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MIP w=100u l=1.5u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 190 2 1 {name=l33 lab=AP}
C {devices/lab_pin.sym} 800 130 2 1 {name=l34 lab=TAIL}
C {devices/lab_pin.sym} 760 160 0 0 {name=l35 lab=INP}
C {devices/lab_pin.sym} 800 160 2 1 {name=l36 lab=VDDA}
T {input pair, gm 0.43 mS at 27 uA, 150 um2 against flicker, n-well on VDDA lifts TAIL 80 mV} 760 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MIN w=100u l=1.5u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 2 1 {name=l37 lab=AN}
C {devices/lab_pin.sym} 1060 130 2 1 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l39 lab=INN}
C {devices/lab_pin.sym} 1060 160 2 1 {name=l40 lab=VDDA}
T {input pair, matched to MIP} 1020 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPCP w=90u l=0.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 2 1 {name=l41 lab=XP}
C {devices/lab_pin.sym} 20 290 2 1 {name=l42 lab=AP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l43 lab=VCP}
C {devices/lab_pin.sym} 20 320 2 1 {name=l44 lab=AP}
T {PMOS cascode, weak inversion, 0.10 V at ss_cold, 0.25 V at ff_hot} -20 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=MPCN w=90u l=0.5u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 350 2 1 {name=l45 lab=XN}
C {devices/lab_pin.sym} 280 290 2 1 {name=l46 lab=AN}
C {devices/lab_pin.sym} 240 320 0 0 {name=l47 lab=VCP}
C {devices/lab_pin.sym} 280 320 2 1 {name=l48 lab=AN}
T {PMOS cascode} 240 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MNCP w=84u l=0.7u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 2 1 {name=l49 lab=XP}
C {devices/lab_pin.sym} 540 350 2 1 {name=l50 lab=TRIMN}
C {devices/lab_pin.sym} 500 320 0 0 {name=l51 lab=VCN}
C {devices/lab_pin.sym} 540 320 2 1 {name=l52 lab=VSS}
T {NMOS cascode and Ahuja buffer, gm 0.68 mS} 500 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MNCN w=84u l=0.7u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 2 1 {name=l53 lab=XN}
C {devices/lab_pin.sym} 800 350 2 1 {name=l54 lab=TRIMP}
C {devices/lab_pin.sym} 760 320 0 0 {name=l55 lab=VCN}
C {devices/lab_pin.sym} 800 320 2 1 {name=l56 lab=VSS}
T {NMOS cascode and Ahuja buffer} 760 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MLP w=96u l=4u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 2 1 {name=l57 lab=TRIMN}
C {devices/lab_pin.sym} 1060 350 2 1 {name=l58 lab=SP}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l59 lab=CMC1}
C {devices/lab_pin.sym} 1060 320 2 1 {name=l60 lab=VSS}
T {load, 32 uA incl. trim, rppd degeneration cuts its noise} 1020 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MLN w=96u l=4u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 2 1 {name=l61 lab=TRIMP}
C {devices/lab_pin.sym} 20 510 2 1 {name=l62 lab=SN}
C {devices/lab_pin.sym} -20 480 0 0 {name=l63 lab=CMC1}
C {devices/lab_pin.sym} 20 480 2 1 {name=l64 lab=VSS}
T {load, matched to MLP} -20 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=M2P w=15u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 450 2 1 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 280 510 2 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 240 480 0 0 {name=l67 lab=XP}
C {devices/lab_pin.sym} 280 480 2 1 {name=l68 lab=VSS}
T {second stage, 125 uA, gm 1.5 mS} 240 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=M2N w=15u l=0.3u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 450 2 1 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 540 510 2 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 500 480 0 0 {name=l71 lab=XN}
C {devices/lab_pin.sym} 540 480 2 1 {name=l72 lab=VSS}
T {second stage} 500 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MP2P w=62.5u l=0.5u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 510 2 1 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 800 450 2 1 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} 760 480 0 0 {name=l75 lab=CMC2}
C {devices/lab_pin.sym} 800 480 2 1 {name=l76 lab=VDDA}
T {second-stage load, 12.5 x MB} 760 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MP2N w=62.5u l=0.5u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 510 2 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1060 450 2 1 {name=l78 lab=VDDA}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l79 lab=CMC2}
C {devices/lab_pin.sym} 1060 480 2 1 {name=l80 lab=VDDA}
T {second-stage load} 1020 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSP w=1u l=7.5u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l81 lab=SP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l82 lab=VSS}
T {2k, 65 mV of degeneration, 90 mV at ff_hot} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RSN w=1u l=7.5u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 0 {name=l83 lab=SN}
C {devices/lab_pin.sym} 260 830 0 0 {name=l84 lab=VSS}
T {2k} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=RSR w=1u l=24.6u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l85 lab=SR}
C {devices/lab_pin.sym} 520 830 0 0 {name=l86 lab=VSS}
T {6.4k, scaled copy of RSP} 500 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RA w=1u l=1.9u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l87 lab=NCS}
C {devices/lab_pin.sym} 780 830 0 0 {name=l88 lab=VCP}
T {0.5k, cascode sources at 0.21 V, 0.29 V at ff_hot} 760 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=RB w=1u l=81u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l89 lab=VCP}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l90 lab=VSS}
T {21k, PMOS cascode gate at 0.21 V} 1020 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CCP w=30.5u l=30.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 0 990 0 0 {name=l92 lab=TRIMN}
T {Cc 1.4 pF to the low-impedance node} -20 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 960 0 0 {name=CCN w=30.5u l=30.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 260 930 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 260 990 0 0 {name=l94 lab=TRIMP}
T {Cc 1.4 pF} 240 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 960 0 0 {name=C1P w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 0 {name=l95 lab=XP}
C {devices/lab_pin.sym} 520 990 0 0 {name=l96 lab=CMC1}
T {CMFB1 sense, 0.6 pF also damps the Ahuja pair} 500 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=C1N w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 780 930 0 0 {name=l97 lab=XN}
C {devices/lab_pin.sym} 780 990 0 0 {name=l98 lab=CMC1}
T {CMFB1 sense} 760 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=C2P w=14.1u l=14.1u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l99 lab=FXP}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l100 lab=FK1}
T {CMFB1 switched, 0.3 pF} 1020 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C2N w=14.1u l=14.1u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l101 lab=FXN}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l102 lab=FK1}
T {CMFB1 switched} -20 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1120 0 0 {name=C3P w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 260 1090 0 0 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l104 lab=CMC2}
T {CMFB2 sense, 0.2 pF} 240 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1120 0 0 {name=C3N w=11.5u l=11.5u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l106 lab=CMC2}
T {CMFB2 sense} 500 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1120 0 0 {name=C4P w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 780 1090 0 0 {name=l107 lab=FOP}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l108 lab=FK2}
T {CMFB2 switched, 0.1 pF} 760 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1120 0 0 {name=C4N w=8.1u l=8.1u m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l109 lab=FON}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l110 lab=FK2}
T {CMFB2 switched} 1020 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0.0 1280.0 0 0 {name=S1N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1250.0 2 1 {name=l111 lab=XP}
C {devices/lab_pin.sym} 20.0 1310.0 2 1 {name=l112 lab=FXP}
C {devices/lab_pin.sym} -20.0 1280.0 0 0 {name=l113 lab=P1}
C {devices/lab_pin.sym} 20.0 1280.0 2 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110.0 1280.0 0 0 {name=S1P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130.0 1310.0 2 1 {name=l115 lab=FXP}
C {devices/lab_pin.sym} 130.0 1250.0 2 1 {name=l116 lab=XP}
C {devices/lab_pin.sym} 90.0 1280.0 0 0 {name=l117 lab=P1B}
C {devices/lab_pin.sym} 130.0 1280.0 2 1 {name=l118 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} -20.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 312.0 1280.0 0 0 {name=S2N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 332.0 1250.0 2 1 {name=l119 lab=XN}
C {devices/lab_pin.sym} 332.0 1310.0 2 1 {name=l120 lab=FXN}
C {devices/lab_pin.sym} 292.0 1280.0 0 0 {name=l121 lab=P1}
C {devices/lab_pin.sym} 332.0 1280.0 2 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 422.0 1280.0 0 0 {name=S2P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 442.0 1310.0 2 1 {name=l123 lab=FXN}
C {devices/lab_pin.sym} 442.0 1250.0 2 1 {name=l124 lab=XN}
C {devices/lab_pin.sym} 402.0 1280.0 0 0 {name=l125 lab=P1B}
C {devices/lab_pin.sym} 442.0 1280.0 2 1 {name=l126 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} 292.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 624.0 1280.0 0 0 {name=S3N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 644.0 1250.0 2 1 {name=l127 lab=FK1}
C {devices/lab_pin.sym} 644.0 1310.0 2 1 {name=l128 lab=CMC1}
C {devices/lab_pin.sym} 604.0 1280.0 0 0 {name=l129 lab=P1}
C {devices/lab_pin.sym} 644.0 1280.0 2 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 734.0 1280.0 0 0 {name=S3P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 754.0 1310.0 2 1 {name=l131 lab=CMC1}
C {devices/lab_pin.sym} 754.0 1250.0 2 1 {name=l132 lab=FK1}
C {devices/lab_pin.sym} 714.0 1280.0 0 0 {name=l133 lab=P1B}
C {devices/lab_pin.sym} 754.0 1280.0 2 1 {name=l134 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} 604.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 936.0 1280.0 0 0 {name=S4N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 956.0 1250.0 2 1 {name=l135 lab=FXP}
C {devices/lab_pin.sym} 956.0 1310.0 2 1 {name=l136 lab=VX1R}
C {devices/lab_pin.sym} 916.0 1280.0 0 0 {name=l137 lab=P2}
C {devices/lab_pin.sym} 956.0 1280.0 2 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1046.0 1280.0 0 0 {name=S4P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1066.0 1310.0 2 1 {name=l139 lab=VX1R}
C {devices/lab_pin.sym} 1066.0 1250.0 2 1 {name=l140 lab=FXP}
C {devices/lab_pin.sym} 1026.0 1280.0 0 0 {name=l141 lab=P2B}
C {devices/lab_pin.sym} 1066.0 1280.0 2 1 {name=l142 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 916.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1248.0 1280.0 0 0 {name=S5N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1268.0 1250.0 2 1 {name=l143 lab=FXN}
C {devices/lab_pin.sym} 1268.0 1310.0 2 1 {name=l144 lab=VX1R}
C {devices/lab_pin.sym} 1228.0 1280.0 0 0 {name=l145 lab=P2}
C {devices/lab_pin.sym} 1268.0 1280.0 2 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1358.0 1280.0 0 0 {name=S5P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1378.0 1310.0 2 1 {name=l147 lab=VX1R}
C {devices/lab_pin.sym} 1378.0 1250.0 2 1 {name=l148 lab=FXN}
C {devices/lab_pin.sym} 1338.0 1280.0 0 0 {name=l149 lab=P2B}
C {devices/lab_pin.sym} 1378.0 1280.0 2 1 {name=l150 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 1228.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560.0 1280.0 0 0 {name=S6N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580.0 1250.0 2 1 {name=l151 lab=FK1}
C {devices/lab_pin.sym} 1580.0 1310.0 2 1 {name=l152 lab=VB1}
C {devices/lab_pin.sym} 1540.0 1280.0 0 0 {name=l153 lab=P2}
C {devices/lab_pin.sym} 1580.0 1280.0 2 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670.0 1280.0 0 0 {name=S6P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1690.0 1310.0 2 1 {name=l155 lab=VB1}
C {devices/lab_pin.sym} 1690.0 1250.0 2 1 {name=l156 lab=FK1}
C {devices/lab_pin.sym} 1650.0 1280.0 0 0 {name=l157 lab=P2B}
C {devices/lab_pin.sym} 1690.0 1280.0 2 1 {name=l158 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 1540.0 1325.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0.0 1488.0 0 0 {name=S7N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20.0 1458.0 2 1 {name=l159 lab=OUTP}
C {devices/lab_pin.sym} 20.0 1518.0 2 1 {name=l160 lab=FOP}
C {devices/lab_pin.sym} -20.0 1488.0 0 0 {name=l161 lab=P1}
C {devices/lab_pin.sym} 20.0 1488.0 2 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 110.0 1488.0 0 0 {name=S7P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130.0 1518.0 2 1 {name=l163 lab=FOP}
C {devices/lab_pin.sym} 130.0 1458.0 2 1 {name=l164 lab=OUTP}
C {devices/lab_pin.sym} 90.0 1488.0 0 0 {name=l165 lab=P1B}
C {devices/lab_pin.sym} 130.0 1488.0 2 1 {name=l166 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} -20.0 1533.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 312.0 1488.0 0 0 {name=S8N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 332.0 1458.0 2 1 {name=l167 lab=OUTN}
C {devices/lab_pin.sym} 332.0 1518.0 2 1 {name=l168 lab=FON}
C {devices/lab_pin.sym} 292.0 1488.0 0 0 {name=l169 lab=P1}
C {devices/lab_pin.sym} 332.0 1488.0 2 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 422.0 1488.0 0 0 {name=S8P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 442.0 1518.0 2 1 {name=l171 lab=FON}
C {devices/lab_pin.sym} 442.0 1458.0 2 1 {name=l172 lab=OUTN}
C {devices/lab_pin.sym} 402.0 1488.0 0 0 {name=l173 lab=P1B}
C {devices/lab_pin.sym} 442.0 1488.0 2 1 {name=l174 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} 292.0 1533.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 624.0 1488.0 0 0 {name=S9N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 644.0 1458.0 2 1 {name=l175 lab=FK2}
C {devices/lab_pin.sym} 644.0 1518.0 2 1 {name=l176 lab=CMC2}
C {devices/lab_pin.sym} 604.0 1488.0 0 0 {name=l177 lab=P1}
C {devices/lab_pin.sym} 644.0 1488.0 2 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 734.0 1488.0 0 0 {name=S9P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 754.0 1518.0 2 1 {name=l179 lab=CMC2}
C {devices/lab_pin.sym} 754.0 1458.0 2 1 {name=l180 lab=FK2}
C {devices/lab_pin.sym} 714.0 1488.0 0 0 {name=l181 lab=P1B}
C {devices/lab_pin.sym} 754.0 1488.0 2 1 {name=l182 lab=VDDA}
T {phase 1 gate, L 1 um conducts near 0.6 V at ss_cold} 604.0 1533.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 936.0 1488.0 0 0 {name=S10N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 956.0 1458.0 2 1 {name=l183 lab=FOP}
C {devices/lab_pin.sym} 956.0 1518.0 2 1 {name=l184 lab=VCM}
C {devices/lab_pin.sym} 916.0 1488.0 0 0 {name=l185 lab=P2}
C {devices/lab_pin.sym} 956.0 1488.0 2 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1046.0 1488.0 0 0 {name=S10P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1066.0 1518.0 2 1 {name=l187 lab=VCM}
C {devices/lab_pin.sym} 1066.0 1458.0 2 1 {name=l188 lab=FOP}
C {devices/lab_pin.sym} 1026.0 1488.0 0 0 {name=l189 lab=P2B}
C {devices/lab_pin.sym} 1066.0 1488.0 2 1 {name=l190 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 916.0 1533.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1248.0 1488.0 0 0 {name=S11N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1268.0 1458.0 2 1 {name=l191 lab=FON}
C {devices/lab_pin.sym} 1268.0 1518.0 2 1 {name=l192 lab=VCM}
C {devices/lab_pin.sym} 1228.0 1488.0 0 0 {name=l193 lab=P2}
C {devices/lab_pin.sym} 1268.0 1488.0 2 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1358.0 1488.0 0 0 {name=S11P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1378.0 1518.0 2 1 {name=l195 lab=VCM}
C {devices/lab_pin.sym} 1378.0 1458.0 2 1 {name=l196 lab=FON}
C {devices/lab_pin.sym} 1338.0 1488.0 0 0 {name=l197 lab=P2B}
C {devices/lab_pin.sym} 1378.0 1488.0 2 1 {name=l198 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 1228.0 1533.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560.0 1488.0 0 0 {name=S12N w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580.0 1458.0 2 1 {name=l199 lab=FK2}
C {devices/lab_pin.sym} 1580.0 1518.0 2 1 {name=l200 lab=IB}
C {devices/lab_pin.sym} 1540.0 1488.0 0 0 {name=l201 lab=P2}
C {devices/lab_pin.sym} 1580.0 1488.0 2 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670.0 1488.0 0 0 {name=S12P w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1690.0 1518.0 2 1 {name=l203 lab=IB}
C {devices/lab_pin.sym} 1690.0 1458.0 2 1 {name=l204 lab=FK2}
C {devices/lab_pin.sym} 1650.0 1488.0 0 0 {name=l205 lab=P2B}
C {devices/lab_pin.sym} 1690.0 1488.0 2 1 {name=l206 lab=VDDA}
T {phase 2 gate, L 1 um conducts near 0.6 V at ss_cold} 1540.0 1533.0 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=TRIMP}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=TRIMN}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=P2}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=P2B}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=VDDA}
C {devices/iopin.sym} -300 390 0 0 {name=p14 lab=VDDD}
C {devices/iopin.sym} -300 420 0 0 {name=p15 lab=VSS}
