* reuna-trim modulator
.subckt sdm VDDA VDDD VSS CLK VINP VINN VREFP VREFN VCM CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D

* BIAS AND TRIM
xbias IOTA1 IOTA2 ICOMP ITRIM VDDA VSS bias
xtrim ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMP TRIMN VDDA VDDD VSS trimdac

* CLOCK PHASES
xclk CLK CAL D P1 P1B P2 P2B P1D P2D SIN SCAL DP DN DPB DNB P1DB P2DB VDDD VSS clkgen

* FIRST INTEGRATOR
xsc1 VINP VINN VCM VREFP VREFN VG1P VG1N Y1P Y1N P1 P2 SIN SCAL DP DN DPB DNB VDDD VSS sc1
xota1 VG1P VG1N Y1P Y1N VCM IOTA1 TRIMP TRIMN P1 P1B P2 P2B VDDA VDDD VSS ota1

* SECOND INTEGRATOR
xsc2 Y1P Y1N VCM VREFP VREFN VG2P VG2N Y2P Y2N P1 P2 P1D P1DB P2D P2DB DP DN DPB DNB VDDD VSS sc2
xota2 VG2P VG2N Y2P Y2N VCM IOTA2 P1 P1B P2 P2B VDDA VDDD VSS ota2

* QUANTIZER
* The comparator is strobed by P2DB, after P2D has opened the DAC switches, so that the new bit
* never reaches DP and DN within the same phase and its edges fall among those of the phase-2 switches.
xcomp Y2P Y2N P2DB D DB ICOMP VDDA VDDD VSS comp
.ends sdm
