* second integrator: y1 and DAC capacitors with their switches
* unit 83 fF; Cs2 = 3 units (0.25 pF), Cd2 = 2 units (0.167 pF), Cf2 = 18 units (1.5 pF)
.subckt sc2 Y1P Y1N VCM VREFP VREFN VGP VGN OUTP OUTN P1 P2 P1D P1DB P2D P2DB DP DN DPB DNB VDDD VSS

* CAPACITORS
XCSP TP BSP cap_cmim w=7.45e-6 l=7.45e-6 m=3
XCSN TN BSN cap_cmim w=7.45e-6 l=7.45e-6 m=3
XCDP TP BDP cap_cmim w=7.45e-6 l=7.45e-6 m=2
XCDN TN BDN cap_cmim w=7.45e-6 l=7.45e-6 m=2
XCFP VGN OUTP cap_cmim w=7.45e-6 l=7.45e-6 m=18
XCFN VGP OUTN cap_cmim w=7.45e-6 l=7.45e-6 m=18

* PHASE 1: Cs2 samples y1, Cd2 rests at VCM
* Long-channel gates conduct at 0.6 V at ss_cold, because the threshold falls with L.
* Both halves follow the delayed phase, so they open after the top plates.
XNSY1P Y1P P1D BSP VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSY1P Y1P P1DB BSP VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XNSY1N Y1N P1D BSN VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSY1N Y1N P1DB BSN VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XNSD1P VCM P1D BDP VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSD1P VCM P1DB BDP VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XNSD1N VCM P1D BDN VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSD1N VCM P1DB BDN VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMT1P TP P1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT1N TN P1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* PHASE 2: Cs2 to VCM, Cd2 to the reference by the bit
XNSC2P VCM P2D BSP VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSC2P VCM P2DB BSP VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XNSC2N VCM P2D BSN VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPSC2N VCM P2DB BSN VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMRPP BDP DPB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRNP BDP DN VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRPN BDN DNB VREFP VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRNN BDN DP VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMT2P TP P2 VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT2N TN P2 VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* wire loads (estimate)
Cw1 TP VSS 5f
Cw2 TN VSS 5f
Cw3 VGP VSS 8f
Cw4 VGN VSS 8f
.ends sc2
