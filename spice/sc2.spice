* second integrator: y1 and DAC capacitors with their switches
* unit 83 fF; Cs2 = 3 units (0.25 pF), Cd2 = 2 units (0.167 pF), Cf2 = 18 units (1.5 pF)
.subckt sc2 Y1P Y1N VCM VREFP VREFN VGP VGN OUTP OUTN P1 P2 P1D P2D DP DN DPB DNB VDDD VSS

* CAPACITORS
XCSP TP BSP cap_cmim w=7.45e-6 l=7.45e-6 m=3
XCSN TN BSN cap_cmim w=7.45e-6 l=7.45e-6 m=3
XCDP TP BDP cap_cmim w=7.45e-6 l=7.45e-6 m=2
XCDN TN BDN cap_cmim w=7.45e-6 l=7.45e-6 m=2
XCFP VGN OUTP cap_cmim w=7.45e-6 l=7.45e-6 m=18
XCFN VGP OUTN cap_cmim w=7.45e-6 l=7.45e-6 m=18

* PHASE 1: Cs2 samples y1, Cd2 rests at VCM
XSY1P Y1P BSP P1D VDDD VSS bootsw
XSY1N Y1N BSN P1D VDDD VSS bootsw
XSD1P VCM BDP P1D VDDD VSS bootsw
XSD1N VCM BDN P1D VDDD VSS bootsw
XMT1P TP P1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT1N TN P1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* PHASE 2: Cs2 to VCM, Cd2 to the reference by the bit
XSC2P VCM BSP P2D VDDD VSS bootsw
XSC2N VCM BSN P2D VDDD VSS bootsw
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
