v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} -40 -280 0 0 0.3 0.3 {}
T {GATE DRIVE} 160 -280 0 0 0.3 0.3 {}
T {BOOT CAPACITOR} 360 -280 0 0 0.3 0.3 {}
T {SWITCH} 760 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=CK}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives three small gates} 40 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=CK}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=CK}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MZP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds MT off while open} 240 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l10 lab=VDDD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=GTOP}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MZN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starts MT from the discharged plate} 240 -140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l14 lab=GTOP}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 lab=BOT}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MZN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes inputs above VDDD-Vt, so MT sees only VDDD} 240 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 180 0 0 0 {name=l17 lab=GATE}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l18 lab=GTOP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 lab=BOT}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MCHG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges CB to VDDD in half a clock; well on TOP} 440 -240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=GATE}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l22 lab=TOP}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l23 lab=VDDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l24 lab=TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lifts GATE in about 1 ns; well on TOP} 440 -140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l25 lab=GTOP}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l26 lab=TOP}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l27 lab=GATE}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l28 lab=TOP}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, six times the gate load, keeps Vgs near 0.85 VDDD} 640 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l29 lab=TOP}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l30 lab=BOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties BOT to IN while closed} 440 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=GATE}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l32 lab=BOT}
C {devices/lab_pin.sym} 420 30 0 0 {name=l33 lab=IN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MDIS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges BOT while open} 440 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l35 lab=CKB}
C {devices/lab_pin.sym} 420 70 0 0 {name=l36 lab=BOT}
C {devices/lab_pin.sym} 420 130 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, keeps MOFF2 within VDDD} 640 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 0 0 0 {name=l39 lab=VDDD}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l40 lab=GATE}
C {devices/lab_pin.sym} 620 30 0 0 {name=l41 lab=MID}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the switch in about 1 ns} 640 60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 100 0 0 {name=l43 lab=CKB}
C {devices/lab_pin.sym} 620 70 0 0 {name=l44 lab=MID}
C {devices/lab_pin.sym} 620 130 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSW l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 um for 300 ohm at ss_cold: 2.5 pF settles in 14 ns} 840 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 780 0 0 0 {name=l47 lab=GATE}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l48 lab=OUT}
C {devices/lab_pin.sym} 820 30 0 0 {name=l49 lab=IN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l50 lab=VSS}
