ota2 CMFB recovery after a 0.1 V common-mode kick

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
* IOTA2 feeds the OTA, the other mirrors end in PMOS diodes as in bias_start.
xbias iota1 ib icomp itrim vdda 0 bias
xload1 iota1 iota1 vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xloadt itrim itrim vdda vdda sg13_lv_pmos w=8u l=8u ng=16

* INTEGRATOR LOAD IN PHASE 2
XCfp xp outn cap_cmim w=31.58u l=31.58u m=1
XCfn xn outp cap_cmim w=31.58u l=31.58u m=1
XCsp xp 0 cap_cmim w=12.86u l=12.86u m=1
XCsn xn 0 cap_cmim w=12.86u l=12.86u m=1
XCdp xp 0 cap_cmim w=10.5u l=10.5u m=1
XCdn xn 0 cap_cmim w=10.5u l=10.5u m=1
XCpp xp 0 cap_cmim w=8.1u l=8.1u m=1
XCpn xn 0 cap_cmim w=8.1u l=8.1u m=1
XClp outp 0 cap_cmim w=10u l=10u m=1
XCln outn 0 cap_cmim w=10u l=10u m=1
Vsa vdda vdda_dut 0
Xdut xp xn outp outn vcm ib p1 p1b p2 p2b vdda_dut vddd 0 ota2

* The virtual grounds are held at VREFN until the supplies and the CMFB have
* settled, because the capacitive network gives them no DC path.
Vrst rst 0 PWL(0 1 2u 1 2.01u 0)
Sxp xp vrefn rst 0 swreset
Sxn xn vrefn rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1k roff=1e15

* KICK
* Both outputs are held 0.1 V above VCM for clock 21, through both phases, so
* the refresh capacitors also take the disturbed level.
Vkick kick 0 0.7
Vkon kon 0 PWL(0 0 4.1015625u 0 4.1025625u 1 4.296875u 1 4.297875u 0)
Skp outp kick kon 0 swkick
Skn outn kick kon 0 swkick
.model swkick sw vt=0.5 vh=0.1 ron=100 roff=1e15

.save v(outp) v(outn) i(Vsa)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.9765625n 12.109375u

.control
run

* IDLE CURRENT
* Ten clocks before the kick, IB diode included
meas tran idda avg i(Vsa) from=2.1484375u to=4.1015625u
let idda_ua = idda*1e6
echo "idda_ua = $&idda_ua"

linearize v(outp) v(outn)
let cm = (v(outp) + v(outn))/2

* SAMPLES IN THE NON-OVERLAP GAP BEFORE EACH PHASE 1
* The grid step divides the clock period 200 times, and sample 0 is the end of the kick.
let samples = unitvec(40)
let k = 0
while k < 40
  let samples[k] = cm[(k + 22)*200]
  let k = k + 1
end
let final = mean(samples[30,39])

* Count the clocks after release until every later sample stays within 5 mV.
let settled = 40
let k = 39
let inside = 1
while k >= 0
  if inside = 1
    if abs(samples[k] - final) <= 5e-3
      let settled = k
    else
      let inside = 0
    end
  end
  let k = k - 1
end
if settled > 29
  echo "common mode has not settled within 30 clocks"
  quit 1
end
echo "settle_clocks = $&settled"
quit
.endc
.end
