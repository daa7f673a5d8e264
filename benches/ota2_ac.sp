ota2 loop gain at the integrator load, phase 2 and phase 1
.include $ROOT/build/sim/bias.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10
Ccm vcm 0 1n
Vrefn vrefn_src 0 0.35
Rrefn vrefn_src vrefn 10
Crefn vrefn 0 1n

* CLOCK PHASES
.param period=195.3125n half=97.65625n
Vp1 p1_src 0 PULSE(0 {vddd} 1n 1n 1n {half-4n} {period})
Vp1b p1b_src 0 PULSE({vddd} 0 1n 1n 1n {half-4n} {period})
Vp2 p2_src 0 PULSE(0 {vddd} {half+1n} 1n 1n {half-4n} {period})
Vp2b p2b_src 0 PULSE({vddd} 0 {half+1n} 1n 1n {half-4n} {period})
Rp1 p1_src p1 50
Rp1b p1b_src p1b 50
Rp2 p2_src p2 50
Rp2b p2b_src p2b 50

* BIAS
* IOTA2 feeds the phase-2 copy and ICOMP the phase-1 copy, IOTA1 and ITRIM end
* in PMOS diodes.
xbias iota1 iba ibb itrim vdda 0 bias
xload1 iota1 iota1 vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xloadt itrim itrim vdda vdda sg13_lv_pmos w=8u l=8u ng=16

* INJECTED TONES
* Tones are odd multiples of f0 = 1.024 MHz that are not multiples of 5, so
* the window of five clocks holds whole periods of each and second-order
* products fall between them.
.param f0=1.024e6 amp=1m
Binj inj 0 V = {amp}*(sin(2*pi*3*{f0}*time) + sin(2*pi*7*{f0}*time) + sin(2*pi*11*{f0}*time)
+ + sin(2*pi*17*{f0}*time) + sin(2*pi*23*{f0}*time) + sin(2*pi*31*{f0}*time)
+ + sin(2*pi*41*{f0}*time) + sin(2*pi*53*{f0}*time) + sin(2*pi*71*{f0}*time)
+ + sin(2*pi*97*{f0}*time) + sin(2*pi*127*{f0}*time))

* PHASE 2 LOAD
* Cf2 from each virtual ground to the opposite output, Cs2 and Cd2 to their
* low-impedance plates, 0.1 pF of parasitics at each virtual ground
XCf2p xap outan cap_cmim w=31.58u l=31.58u m=1
XCf2n xan outap cap_cmim w=31.58u l=31.58u m=1
XCs2p xap 0 cap_cmim w=12.86u l=12.86u m=1
XCs2n xan 0 cap_cmim w=12.86u l=12.86u m=1
XCd2p xap 0 cap_cmim w=10.5u l=10.5u m=1
XCd2n xan 0 cap_cmim w=10.5u l=10.5u m=1
XCpap xap 0 cap_cmim w=8.1u l=8.1u m=1
XCpan xan 0 cap_cmim w=8.1u l=8.1u m=1
XClap outap 0 cap_cmim w=10u l=10u m=1
XClan outan 0 cap_cmim w=10u l=10u m=1
Eip gap xap inj 0 0.5
Ein gan xan inj 0 -0.5
Sap xap vrefn rst 0 swreset
San xan vrefn rst 0 swreset
Xa gap gan outap outan vcm iba p1 p1b p2 p2b vdda vddd 0 ota2

* PHASE 1 LOAD
* Cs2 and Cd2 are off the virtual ground
XCf1p xbp outbn cap_cmim w=31.58u l=31.58u m=1
XCf1n xbn outbp cap_cmim w=31.58u l=31.58u m=1
XCpbp xbp 0 cap_cmim w=8.1u l=8.1u m=1
XCpbn xbn 0 cap_cmim w=8.1u l=8.1u m=1
XClbp outbp 0 cap_cmim w=10u l=10u m=1
XClbn outbn 0 cap_cmim w=10u l=10u m=1
Eibp gbp xbp inj 0 0.5
Eibn gbn xbn inj 0 -0.5
Sbp xbp vrefn rst 0 swreset
Sbn xbn vrefn rst 0 swreset
Xb gbp gbn outbp outbn vcm ibb p1 p1b p2 p2b vdda vddd 0 ota2

* The virtual grounds are held at VREFN until the supplies and the CMFB have
* settled, because the capacitive network gives them no DC path.
Vrst rst 0 PWL(0 1 2u 1 2.01u 0)
.model swreset sw vt=0.5 vh=0.1 ron=1k roff=1e15

.save v(xap) v(xan) v(gap) v(gan) v(xbp) v(xbn) v(gbp) v(gbn)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.2384033203125n 6.9765625u 0 0.25n

.control
run
linearize v(xap) v(xan) v(gap) v(gan) v(xbp) v(xbn) v(gbp) v(gbn)

* FOURIER FIT
* The window is the last five clocks, 4096 uniform samples.
let n = length(time)
let first = n - 4096
let last = n - 1
let t = time[first,last]
compose mult values 3 7 11 17 23 31 41 53 71 97 127
let tones = 1.024e6*mult
let xa = v(xap)[first,last] - v(xan)[first,last]
let ga = v(gap)[first,last] - v(gan)[first,last]
let xb = v(xbp)[first,last] - v(xbn)[first,last]
let gb = v(gbp)[first,last] - v(gbn)[first,last]
let ta = unitvec(11)*j(0)
let tb = unitvec(11)*j(0)
let k = 0
while k < 11
  let w = 2*pi*tones[k]*t
  let c = cos(w)
  let s = sin(w)
  let xac = mean(xa*c) - j(mean(xa*s))
  let gac = mean(ga*c) - j(mean(ga*s))
  let xbc = mean(xb*c) - j(mean(xb*s))
  let gbc = mean(gb*c) - j(mean(gb*s))
  let ta[k] = -xac/gac
  let tb[k] = -xbc/gbc
  let k = k + 1
end

* LAST UNITY CROSSING
* Phase is unwrapped from the lowest tone, where the loop gain lies near -90 degrees.
let pm = unitvec(2)
let cross = unitvec(2)
let which = 0
while which < 2
  if which = 0
    let tl = ta
  else
    let tl = tb
  end
  let mag = abs(tl)
  let phase = cph(tl)*180/pi
  let i = 9
  let found = 0
  while i >= 0
    if found = 0
      if mag[i] >= 1
        let found = 1
        let at = i
      end
    end
    let i = i - 1
  end
  if found = 0
    echo "no unity crossing in the tone set"
    quit 1
  end
  if mag[10] >= 1
    echo "loop gain still above 1 at the top tone"
    quit 1
  end
  let u = ln(mag[at])/(ln(mag[at]) - ln(mag[at+1]))
  let lf = ln(tones[at]) + u*(ln(tones[at+1]) - ln(tones[at]))
  let cross[which] = exp(lf)
  let pm[which] = 180 + phase[at] + u*(phase[at+1] - phase[at])
  let which = which + 1
end

let pm2 = pm[0]
let pm1 = pm[1]
let fc2 = cross[0]/1e6
let fc1 = cross[1]/1e6
let pmw = pm2
if pm1 < pm2
  let pmw = pm1
end
echo "unity_p2_mhz = $&fc2"
echo "unity_p1_mhz = $&fc1"
echo "pm_p2_deg = $&pm2"
echo "pm_p1_deg = $&pm1"
echo "pm_deg = $&pmw"
quit
.endc
.end
