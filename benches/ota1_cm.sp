ota1 CMFB recovery after common-mode kicks at the outputs and at the first-stage outputs

.param tclk=195.3125n
.param tkick2={1u+60*tclk} tkick1={1u+90*tclk}

* SUPPLIES AND BIAS
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n
Vbias vbsrc 0 0.1
Rbias vbsrc vb 10
Cbias vb 0 1n

* BIAS AND TRIM AT CODE 32
xbias ib iota2 icomp itrim vdda 0 bias
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4
Rhi vddd hi 1k
Rlo lo 0 1k
xdac itrim lo lo lo lo lo hi trimp trimn vdda vddd 0 trimdac

* CLOCK PHASES
Vp1 p1s 0 PULSE(0 {vddd} {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* FIRST INTEGRATOR, STATIC
xdut gp gn outp outn vcm ib trimp trimn p1 p1b p2 p2b vdda vddd 0 ota1
XCfp outp gn cap_cmim w=70.7u l=70.7u
XCfn outn gp cap_cmim w=70.7u l=70.7u
XCvp gp 0 cap_cmim w=18.2u l=18.2u
XCvn gn 0 cap_cmim w=18.2u l=18.2u
XCsp gp 0 cap_cmim w=40.8u l=40.8u
XCsn gn 0 cap_cmim w=40.8u l=40.8u
XClp outp 0 cap_cmim w=12.9u l=12.9u
XCln outn 0 cap_cmim w=12.9u l=12.9u
Rdfp outn gp 200k
Rdfn outp gn 200k
Rdbp vb gp 200k
Rdbn vb gn 200k

* KICKS
* Equal 2 ns charge pulses lift each pair of nodes by about 0.1 V.
* The CMFB switches leave a ripple of about 20 mV peak to peak within each
* clock, so recovery is judged once per clock at the end of phase 1, where Cs2
* samples y1, against the value at that point before the kick.
Ikop 0 outp PULSE(0 290u {tkick2} 0.2n 0.2n 2n 1)
Ikon 0 outn PULSE(0 290u {tkick2} 0.2n 0.2n 2n 1)
Ikxp 0 xdut.xp PULSE(0 50u {tkick1} 0.2n 0.2n 2n 1)
Ikxn 0 xdut.xn PULSE(0 50u {tkick1} 0.2n 0.2n 2n 1)

.save v(outp) v(outn) v(xdut.xp) v(xdut.xn)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.5n {1u+120*tclk} {1u+50*tclk}

.control
run
linearize
let tclk = 195.3125n
let dt = time[1] - time[0]
let ocm = (v(outp) + v(outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
let worst = 0
foreach case 1 2 3
  if $case = 1
    let kick = 1u + 60*tclk
    let w = ocm
  end
  if $case = 2
    let kick = 1u + 90*tclk
    let w = xcm
  end
  if $case = 3
    let kick = 1u + 90*tclk
    let w = ocm
  end

  * P1 starts to fall 1 ns before mid-clock
  let ref = 0
  let k = 1
  while k <= 8
    let i = floor((kick - k*tclk + tclk/2 - 1n - time[0])/dt + 0.5)
    let ref = ref + w[i]/8
    let k = k + 1
  end
  let first = floor((kick - time[0])/dt + 0.5)
  let final = floor((kick + 25*tclk - time[0])/dt + 0.5)
  let peak = vecmax(abs(w[first, final] - ref))
  let clocks = 0
  let k = 0
  while k < 25
    let i = floor((kick + k*tclk + tclk/2 - 1n - time[0])/dt + 0.5)
    if abs(w[i] - ref) > 5m
      let clocks = k + 1
    end
    let k = k + 1
  end
  echo "case $case: kick peak $&peak V, back within 5 mV at the end of phase 1 after $&clocks clocks"
  if clocks > worst
    let worst = clocks
  end
  if $case = 1
    let kick_out_v = peak
  end
  if $case = 2
    let kick_x1_v = peak
  end
end
echo "kick_out_v = $&kick_out_v"
echo "kick_x1_v = $&kick_x1_v"
echo "settle_clocks = $&worst"
quit
.endc
.end
