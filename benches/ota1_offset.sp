first integrator input-referred offset with CAL high, trim code 32
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/trimdac.spice
.include $ROOT/spice/sc1.spice

.param tclk=195.3125n tstart=1.2u

* SUPPLIES AND REFERENCES, ramped from 0 in 1 us
* Every source starts at 0 V, where the operating point can fail at ss_cold and ngspice falls back
* to a transient one. That is harmless here, because the run starts from the ramp.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vrefp refp_s 0 PWL(0 0 1u 0.85)
Rrefp refp_s vrefp 10
Crefp vrefp 0 1n
Vrefn refn_s 0 PWL(0 0 1u 0.35)
Rrefn refn_s vrefn 10
Crefn vrefn 0 1n
Vcm cm_s 0 PWL(0 0 1u 0.6)
Rcm cm_s vcm 10
Ccm vcm 0 1n

* INPUTS AT VCM, SAMPLED ONLY THROUGH THE CAL SWITCHES
Rinp vcm vinp 100
Rinn vcm vinn 100

* BIAS AND TRIM AT CODE 32
xbias ib iota2 icomp itrim vdda 0 bias
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4
Rhi vddd hi 1k
Rlo lo 0 1k
xdac itrim lo lo lo lo lo hi trimp trimn vdda vddd 0 trimdac

* CLOCK PHASES
* SCAL and the reference selects are the 1 ns delayed copies, as clkgen makes them.
Vp1 p1s 0 PULSE(0 {vddd} {tstart+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {tstart+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {tstart+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {tstart+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vscal scals 0 PULSE(0 {vddd} {tstart+3n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50
Rscal scals scal 50
Rsin sin 0 1k

* BIT ALTERNATING 1, 0, 1, 0
* The reference charge cancels over each pair of clocks, so only the offset is left to integrate.
Vdp dps 0 PULSE(0 {vddd} {tstart+tclk/2+3n} 1n 1n {tclk/2-4n} {2*tclk})
Vdpb dpbs 0 PULSE({vddd} 0 {tstart+tclk/2+3n} 1n 1n {tclk/2-4n} {2*tclk})
Vdn dns 0 PULSE(0 {vddd} {tstart+3*tclk/2+3n} 1n 1n {tclk/2-4n} {2*tclk})
Vdnb dnbs 0 PULSE({vddd} 0 {tstart+3*tclk/2+3n} 1n 1n {tclk/2-4n} {2*tclk})
Rdp dps dp 50
Rdpb dpbs dpb 50
Rdn dns dn 50
Rdnb dnbs dnb 50

* FIRST INTEGRATOR
* sc1 comes last, so that the OTA, bias and DAC draw the same mismatch with or without it.
xdut vgp vgn y1p y1n vcm ib trimp trimn p1 p1b p2 p2b vdda vddd 0 ota1
XCy1p y1p 0 cap_cmim w=12.9u l=12.9u
XCy1n y1n 0 cap_cmim w=12.9u l=12.9u
xsc1 vinp vinn vcm vrefp vrefn vgp vgn y1p y1n p1 p2 sin scal dp dn dpb dnb vddd 0 sc1

.save v(y1p) v(y1n)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tstart+12.5*tclk} 0 4n

.control
run
* y1 is read at the end of phase 1 of clocks 8 and 12, both after the same bit. At ss_cold the
* output common mode takes about eight clocks to settle after power-up and moves y1 until then.
* Every clock adds Cs1/Cf1 = 1/3 of the offset to y1, as it adds a third of the input.
* Sign: a positive offset_mv moves y1 as a positive VINP - VINN would, and is taken out
* by trim codes below 31.5.
let ta0 = 1.2u + 8*195.3125n + 195.3125n/2 - 12n
let ta1 = ta0 + 8n
let tb0 = ta0 + 4*195.3125n
let tb1 = tb0 + 8n
let y1 = v(y1p) - v(y1n)
meas tran ya avg y1 from=$&ta0 to=$&ta1
meas tran yb avg y1 from=$&tb0 to=$&tb1
let offset_mv = 3*(yb - ya)/4*1e3
echo "offset_mv = $&offset_mv"
quit
.endc
.end
