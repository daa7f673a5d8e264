ota1 gain, settling, swing and trim bit weights for the model, one transient

.param tclk=195.3125n
.param tcode={4*tclk}
.param tfirst={1u+10*tclk}
.param tsteps={tfirst+7*tcode+tclk/2+4n}
.param thold={6*tclk}
.param tbig={4*tclk}
.param vstep=0.6 vbig=5.4 vsrc_cm=-0.4

* SUPPLIES
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vota vdda vdda_ota 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

* BIAS
xbias ib iota2 icomp itrim vdda 0 bias
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4

* CLOCK PHASES
Vp1 p1s 0 PULSE(0 {vddd} {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* TRIM CODES
* Code 32 through the start, then codes 0, 1, 2, 4, 8, 16 and 32, one each tcode.
Vt0 t0s 0 PWL(0 0 {tfirst+tcode} 0 {tfirst+tcode+2n} {vddd} {tfirst+2*tcode} {vddd} {tfirst+2*tcode+2n} 0)
Vt1 t1s 0 PWL(0 0 {tfirst+2*tcode} 0 {tfirst+2*tcode+2n} {vddd} {tfirst+3*tcode} {vddd} {tfirst+3*tcode+2n} 0)
Vt2 t2s 0 PWL(0 0 {tfirst+3*tcode} 0 {tfirst+3*tcode+2n} {vddd} {tfirst+4*tcode} {vddd} {tfirst+4*tcode+2n} 0)
Vt3 t3s 0 PWL(0 0 {tfirst+4*tcode} 0 {tfirst+4*tcode+2n} {vddd} {tfirst+5*tcode} {vddd} {tfirst+5*tcode+2n} 0)
Vt4 t4s 0 PWL(0 0 {tfirst+5*tcode} 0 {tfirst+5*tcode+2n} {vddd} {tfirst+6*tcode} {vddd} {tfirst+6*tcode+2n} 0)
Vt5 t5s 0 PWL(0 0 1u {vddd} {tfirst} {vddd} {tfirst+2n} 0 {tfirst+6*tcode} 0 {tfirst+6*tcode+2n} {vddd})
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
xdac itrim t0 t1 t2 t3 t4 t5 trimp trimn vdda vddd 0 trimdac

* SOURCE STEPS
* Output levels of 0, +0.2, -0.2 V, then two overdrives to the output limits. Each
* step comes 2 ns after a phase-2 edge, so the next CMFB edge is 93 ns away.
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
* Cs1, Cf1, 0.5 pF at each gate and the next stage's Cs2 as load. Ideal bench
* resistors with the same time constant as their capacitors keep the network
* flat at every frequency, so the step settles as in phase 2, and they put the
* gates at 0.35 V. They are large, so that they do not load the output.
Vbias vbsrc 0 0.35
Rbias vbsrc vb 10
Cbias vb 0 1n
XCsp sp inp cap_cmim w=40.8u l=40.8u
XCsn sn inn cap_cmim w=40.8u l=40.8u
XCfp outn inp cap_cmim w=70.7u l=70.7u
XCfn outp inn cap_cmim w=70.7u l=70.7u
XCvp inp 0 cap_cmim w=18.2u l=18.2u
XCvn inn 0 cap_cmim w=18.2u l=18.2u
XClp outp 0 cap_cmim w=12.9u l=12.9u
XCln outn 0 cap_cmim w=12.9u l=12.9u
Rsp2 sp inp 3meg
Rsn2 sn inn 3meg
Rfp outn inp 1meg
Rfn outp inn 1meg
Rvp vb inp 15meg
Rvn vb inn 15meg

xdut inp inn outp outn vcm ib trimp trimn p1 p1b p2 p2b vdda_ota vddd 0 ota1

* CAPACITOR SCALE
* A 1 V/us ramp across one Cs1 plate pair gives its capacitance at this corner.
Vramp ramp 0 PWL(0 0 10u 10)
XCt ramp 0 cap_cmim w=40.8u l=40.8u

.save v(inp) v(inn) v(outp) v(outn) i(vramp)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.5n {tsteps+2*thold+2*tbig} 0 1n

.control
run
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let tclk = 195.3125n
let tcode = 4*tclk
let tfirst = 1u + 10*tclk
let tsteps = tfirst + 7*tcode + tclk/2 + 4n
let thold = 6*tclk
let tbig = 4*tclk

* TRIM LEVELS, LAST TWO CLOCKS OF EACH CODE
* The gates carry minus the offset, whatever the network's slow tail does to the output.
let levels = vector(7)
let k = 0
while k < 7
  let tb = tfirst + (k + 1)*tcode
  let ta = tb - 2*tclk
  meas tran level avg vid from=$&ta to=$&tb
  let levels[k] = level
  let k = k + 1
end

* GAIN BETWEEN THE +0.2 AND -0.2 V LEVELS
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

* CAPACITOR SCALE
let ramp_current = i(vramp)
meas tran iramp avg ramp_current from=2u to=8u

let gain_db = 20*log10(abs(span/(in_a - in_b)))
let slew_v_per_us = abs(0.4*span/(t60 - t20))*1e-6
let tau_ns = 25/ln(early/late)
let swing_v = abs(out_high)
if abs(out_low) lt swing_v
  let swing_v = abs(out_low)
end
let cap_scale = abs(iramp)*1e-6/2.49696e-12
let w0_mv = (levels[0] - levels[1])*1e3
let w1_mv = (levels[0] - levels[2])*1e3
let w2_mv = (levels[0] - levels[3])*1e3
let w3_mv = (levels[0] - levels[4])*1e3
let w4_mv = (levels[0] - levels[5])*1e3
let w5_mv = (levels[0] - levels[6])*1e3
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
echo "cap_scale = $&cap_scale"
echo "w0_mv = $&w0_mv"
echo "w1_mv = $&w1_mv"
echo "w2_mv = $&w2_mv"
echo "w3_mv = $&w3_mv"
echo "w4_mv = $&w4_mv"
echo "w5_mv = $&w5_mv"
quit
.endc
.end
