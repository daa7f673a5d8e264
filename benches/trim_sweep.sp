trim DAC sweep through ota1, input-referred offset at every code

.param tclk=195.3125n
.param tfirst=3u
.param tcode={3*tclk}

* SUPPLIES AND BIAS
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vtrim vdda vdda_trim 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n
xbias iota1 iota2 icomp itrim vdda 0 bias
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

* CODE RAMP, ONE CODE PER TCODE FROM TFIRST
* Each code holds for three clocks, one to settle and two that are averaged.
Vt0 t0s 0 PULSE(0 {vddd} {tfirst+tcode} 2n 2n {tcode-2n} {2*tcode})
Vt1 t1s 0 PULSE(0 {vddd} {tfirst+2*tcode} 2n 2n {2*tcode-2n} {4*tcode})
Vt2 t2s 0 PULSE(0 {vddd} {tfirst+4*tcode} 2n 2n {4*tcode-2n} {8*tcode})
Vt3 t3s 0 PULSE(0 {vddd} {tfirst+8*tcode} 2n 2n {8*tcode-2n} {16*tcode})
Vt4 t4s 0 PULSE(0 {vddd} {tfirst+16*tcode} 2n 2n {16*tcode-2n} {32*tcode})
Vt5 t5s 0 PULSE(0 {vddd} {tfirst+32*tcode} 2n 2n {32*tcode-2n} {64*tcode})
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
xdac itrim t0 t1 t2 t3 t4 t5 trimp trimn vdda_trim vddd 0 trimdac

* HALF-GAIN LOOP
* The input difference is held at minus half the output difference, so the output
* difference settles at twice the input-referred offset.
Efbp fbp 0 VOL='0.35 - 0.25 * (V(outp) - V(outn))'
Efbn fbn 0 VOL='0.35 + 0.25 * (V(outp) - V(outn))'
Rinp fbp inp 100
Rinn fbn inn 100
Clp outp 0 2.4p
Cln outn 0 2.4p
xdut inp inn outp outn vcm iota1 trimp trimn p1 p1b p2 p2b vdda vddd 0 ota1

Vinfo first 0 {tfirst}
Vinfo2 code 0 {tcode}
Vinfo3 clock 0 {tclk}
.save v(outp) v(outn) i(Vtrim) i(Vdda) v(first) v(code) v(clock)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tfirst+64*tcode+10n}

.control
run
let t0 = v(first)[0]
let ts = v(code)[0]
let tc = v(clock)[0]
let vdo = v(outp) - v(outn)
let vos = vector(64)
let c = 0
while c < 64
  let tb = t0 + (c + 1) * ts - 10n
  let ta = tb - 2 * tc
  let vavg = 1e3
  meas tran vavg avg vdo from=$&ta to=$&tb
  let vos[c] = 0.5 * vavg
  let c = c + 1
end
let steps = vos[1,63] - vos[0,62]
let step_min_mv = vecmin(steps) * 1e3
let step_max_mv = vecmax(steps) * 1e3
let step_31_32_mv = (vos[32] - vos[31]) * 1e3
let mid = (vos[31] + vos[32]) / 2
let low = mid - vos[0]
let high = vos[63] - mid
let range_mv = (low lt high) * low * 1e3 + (low ge high) * high * 1e3
let mid_mv = mid * 1e3
let tm = t0 + 32 * ts
meas tran idac avg i(Vtrim) from=$&t0 to=$&tm
let dac_ua = idac * 1e6
print range_mv step_min_mv step_max_mv step_31_32_mv mid_mv dac_ua

* offset at every code, for the datasheet
echo $&vos > trim_vos.txt
quit
.endc
.end
