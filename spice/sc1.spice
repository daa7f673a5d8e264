* first integrator: sampling and feedback capacitors with their switches
* Cs1 = 2.5 pF, Cf1 = 3 Cs1 = 7.5 pF per side; top plates face the OTA
.subckt sc1 VINP VINN VCM VREFP VREFN VGP VGN OUTP OUTN P1 P2 SIN SCAL DP DN DPB DNB VDDD VSS

* CAPACITORS
XCSP TSP BSP cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCSN TSN BSN cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCFP VGN OUTP cap_cmim w=40.8e-6 l=40.8e-6 m=3
XCFN VGP OUTN cap_cmim w=40.8e-6 l=40.8e-6 m=3

* PHASE 1: bottom plates to the input, or to VCM during calibration
XSINP VINP BSP SIN VDDD VSS bootsw
XSINN VINN BSN SIN VDDD VSS bootsw
XSCALP VCM BSP SCAL VDDD VSS bootsw
XSCALN VCM BSN SCAL VDDD VSS bootsw
* top plates to the OTA input level; these open first
XMTP1P TSP P1 VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMTP1N TSN P1 VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* PHASE 2: reference by the bit, top plates to the virtual grounds
XMRPP BSP DPB VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMRNP BSP DN VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMRPN BSN DNB VREFP VDDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMRNN BSN DP VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMTP2P TSP P2 VGN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMTP2N TSN P2 VGP VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* wire loads (estimate)
Cw1 TSP VSS 10f
Cw2 TSN VSS 10f
Cw3 BSP VSS 15f
Cw4 BSN VSS 15f
Cw5 VGP VSS 15f
Cw6 VGN VSS 15f
.ends sc1
