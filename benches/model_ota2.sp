ota2 gain, settling and swing for the model, one transient

.param tclk=195.3125n
.param tsteps={1u+10*tclk+tclk/2+4n}
.param thold={6*tclk}
.param tbig={4*tclk}
.param vstep=0.36 vbig=2.16 vsrc_cm=-0.549

* SUPPLIES
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

* BIAS
* IOTA2 feeds the OTA, the other mirrors end in PMOS diodes.
xbias iota1 iota2 icomp itrim vdda 0 bias
xload1 iota1 iota1 vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xloadt itrim itrim vdda vdda sg13_lv_pmos w=8u l=8u ng=16

* CLOCK PHASES
Vp1 p1s 0 PULSE(0 {vddd} {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* SOURCE STEPS
* Output levels of +0.1 and -0.1 V, then two overdrives to the output limits,
* each 2 ns after a phase-2 edge.
Vsp srcp 0 PWL(0 {vsrc_cm} {tsteps} {vsrc_cm}
+ {tsteps+1n} {vsrc_cm+vstep/2} {tsteps+thold} {vsrc_cm+vstep/2}
+ {tsteps+thold+1n} {vsrc_cm-vstep/2} {tsteps+2*thold} {vsrc_cm-vstep/2}
+ {tsteps+2*thold+1n} {vsrc_cm+vbig/2} {tsteps+2*thold+tbig} {vsrc_cm+vbig/2}
+ {tsteps+2*thold+tbig+1n} {vsrc_cm-vbig/2})
Vsn srcn 0 PWL(0 {vsrc_cm} {tsteps} {vsrc_cm}
+ {tsteps+1n} {vsrc_cm-vstep/2} {tsteps+thold} {vsrc_cm-vstep/2}
+ {tsteps+thold+1n} {vsrc_cm+vstep/2} {tsteps+2*thold} {vsrc_cm+vstep/2}
+ {tsteps+2*thold+1n} {vsrc_cm-vbig/2} {tsteps+2*thold+tbig} {vsrc_cm-vbig/2}
+ {tsteps+2*thold+tbig+1n} {vsrc_cm+vbig/2})
Rsp srcp sp 10
Rsn srcn sn 10

* INTEGRATOR CAPACITORS WITH DC PATHS
* Cs2 and Cd2 in parallel as the phase-2 input, Cf2, 0.1 pF at each gate and
* the comparator's input as load. Ideal bench resistors with the time constant of
* their capacitors keep the network flat and put the gates at 0.35 V. They are
* large, so that they do not load the output.
Vbias vbsrc 0 0.35
Rbias vbsrc vb 10
Cbias vb 0 1n
XCsp sp inp cap_cmim w=12.86u l=12.86u
XCsn sn inn cap_cmim w=12.86u l=12.86u
XCdp sp inp cap_cmim w=10.5u l=10.5u
XCdn sn inn cap_cmim w=10.5u l=10.5u
XCfp outn inp cap_cmim w=31.58u l=31.58u
XCfn outp inn cap_cmim w=31.58u l=31.58u
XCvp inp 0 cap_cmim w=8.1u l=8.1u
XCvn inn 0 cap_cmim w=8.1u l=8.1u
XClp outp 0 cap_cmim w=10u l=10u
XCln outn 0 cap_cmim w=10u l=10u
Rsp2 sp inp 359.7meg
Rsn2 sn inn 359.7meg
Rfp outn inp 100meg
Rfn outp inn 100meg
Rvp vb inp 1.5g
Rvn vb inn 1.5g

xdut inp inn outp outn vcm iota2 p1 p1b p2 p2b vdda vddd 0 ota2

.save v(inp) v(inn) v(outp) v(outn)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.5n {tsteps+2*thold+2*tbig} 0 1n

.control
run
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let tclk = 195.3125n
let tsteps = 1u + 10*tclk + tclk/2 + 4n
let thold = 6*tclk
let tbig = 4*tclk

* GAIN BETWEEN THE +0.1 AND -0.1 V LEVELS
let tb = tsteps + thold - 4n
let ta = tb - 2*tclk
meas tran out_a avg vod from=$&ta to=$&tb
meas tran in_a avg vid from=$&ta to=$&tb
let tb = tsteps + 2*thold - 4n
let ta = tb - 2*tclk
meas tran out_b avg vod from=$&ta to=$&tb
meas tran in_b avg vid from=$&ta to=$&tb

* OUTPUT LIMITS
let tb = tsteps + 2*thold + tbig - 4n
let ta = tb - tclk
meas tran out_high avg vod from=$&ta to=$&tb
let tb = tsteps + 2*thold + 2*tbig - 4n
let ta = tb - tclk
meas tran out_low avg vod from=$&ta to=$&tb

* STEP BETWEEN THE TWO LEVELS
* Slewing from the 20 % and 60 % points. The step rings, so the settling time
* constant comes from the decay of the error's envelope, against the level in
* the quiet end of the same phase.
let td = tsteps + thold
let span = out_a - out_b
let v20 = out_a - 0.2*span
let v60 = out_a - 0.6*span
meas tran t20 when vod=$&v20 fall=1 td=$&td
meas tran t60 when vod=$&v60 fall=1 td=$&td
let ta = td + 85n
let tb = td + 92n
meas tran settled avg vod from=$&ta to=$&tb
let error = abs(vod - settled)
let ta = td + 25n
let tb = td + 45n
meas tran early max error from=$&ta to=$&tb
let ta = td + 50n
let tb = td + 70n
meas tran late max error from=$&ta to=$&tb

let gain_db = 20*log10(abs(span/(in_a - in_b)))
let slew_v_per_us = abs(0.4*span/(t60 - t20))*1e-6
let tau_ns = 25/ln(early/late)
let swing_v = abs(out_high)
if abs(out_low) lt swing_v
  let swing_v = abs(out_low)
end
let level_a = out_a
let level_b = out_b
let error_early_mv = early*1e3
let error_late_mv = late*1e3
echo "gain_db = $&gain_db"
echo "slew_v_per_us = $&slew_v_per_us"
echo "tau_ns = $&tau_ns"
echo "swing_v = $&swing_v"
echo "out_high = $&out_high"
echo "out_low = $&out_low"
echo "level_a = $&level_a"
echo "level_b = $&level_b"
echo "error_early_mv = $&error_early_mv"
echo "error_late_mv = $&error_late_mv"
quit
.endc
.end
