ota1 0.4 V differential step in the first integrator at trim codes 0, 32 and 63
.include $ROOT/build/sim/bias.spice
.include $ROOT/build/sim/trimdac.spice

.param tclk=195.3125n tstep={1u+24*tclk+tclk/2+2n}

* SUPPLIES AND BIAS
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n
Vbias vbsrc 0 0.1
Rbias vbsrc vb 10
Cbias vb 0 1n

* TRIM CODE LEVELS
Rhi vddd hi 1k
Rlo lo 0 1k

* DC PATHS
* The resistive paths set the virtual-ground CM of 0.35 V after the ramp, and
* ideal bench switches take them away five clocks before the step. They open in clock 19,
* about 3.5 time constants of that CM (100 kohm and 10 pF) after the ramp.
Vhold hold 0 PWL(0 1 {tstep-5*tclk} 1 {tstep-5*tclk+1n} 0)
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15

* CLOCK PHASES
Vp1 p1s 0 PULSE(0 {vddd} {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* TRIM CODE 0
xbias1 ib1 iota2_1 icomp1 itrim1 vdda 0 bias
xload2_1 iota2_1 iota2_1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_1 icomp1 icomp1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac1 itrim1 lo lo lo lo lo lo trimp1 trimn1 vdda vddd 0 trimdac
xdut1 g1p g1n out1p out1n vcm ib1 trimp1 trimn1 p1 p1b p2 p2b vdda vddd 0 ota1
XCf1p out1p g1n cap_cmim w=70.7u l=70.7u
XCf1n out1n g1p cap_cmim w=70.7u l=70.7u
XCv1p g1p 0 cap_cmim w=18.2u l=18.2u
XCv1n g1n 0 cap_cmim w=18.2u l=18.2u
XCs1p g1p r1p cap_cmim w=40.8u l=40.8u
XCs1n g1n r1n cap_cmim w=40.8u l=40.8u
XCl1p out1p 0 cap_cmim w=12.9u l=12.9u
XCl1n out1n 0 cap_cmim w=12.9u l=12.9u
Rdf1p out1n d1p 200k
Rdf1n out1p d1n 200k
Rdb1p vb d1p 200k
Rdb1n vb d1n 200k
Sd1p d1p g1p hold 0 dcpath
Sd1n d1n g1n hold 0 dcpath
Vr1p rs1p 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 1.2)
Vr1n rs1n 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 0)
Rr1p rs1p r1p 10
Rr1n rs1n r1n 10

* TRIM CODE 32
xbias2 ib2 iota2_2 icomp2 itrim2 vdda 0 bias
xload2_2 iota2_2 iota2_2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_2 icomp2 icomp2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac2 itrim2 lo lo lo lo lo hi trimp2 trimn2 vdda vddd 0 trimdac
xdut2 g2p g2n out2p out2n vcm ib2 trimp2 trimn2 p1 p1b p2 p2b vdda vddd 0 ota1
XCf2p out2p g2n cap_cmim w=70.7u l=70.7u
XCf2n out2n g2p cap_cmim w=70.7u l=70.7u
XCv2p g2p 0 cap_cmim w=18.2u l=18.2u
XCv2n g2n 0 cap_cmim w=18.2u l=18.2u
XCs2p g2p r2p cap_cmim w=40.8u l=40.8u
XCs2n g2n r2n cap_cmim w=40.8u l=40.8u
XCl2p out2p 0 cap_cmim w=12.9u l=12.9u
XCl2n out2n 0 cap_cmim w=12.9u l=12.9u
Rdf2p out2n d2p 200k
Rdf2n out2p d2n 200k
Rdb2p vb d2p 200k
Rdb2n vb d2n 200k
Sd2p d2p g2p hold 0 dcpath
Sd2n d2n g2n hold 0 dcpath
Vr2p rs2p 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 1.2)
Vr2n rs2n 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 0)
Rr2p rs2p r2p 10
Rr2n rs2n r2n 10

* TRIM CODE 63
xbias3 ib3 iota2_3 icomp3 itrim3 vdda 0 bias
xload2_3 iota2_3 iota2_3 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_3 icomp3 icomp3 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac3 itrim3 hi hi hi hi hi hi trimp3 trimn3 vdda vddd 0 trimdac
xdut3 g3p g3n out3p out3n vcm ib3 trimp3 trimn3 p1 p1b p2 p2b vdda vddd 0 ota1
XCf3p out3p g3n cap_cmim w=70.7u l=70.7u
XCf3n out3n g3p cap_cmim w=70.7u l=70.7u
XCv3p g3p 0 cap_cmim w=18.2u l=18.2u
XCv3n g3n 0 cap_cmim w=18.2u l=18.2u
XCs3p g3p r3p cap_cmim w=40.8u l=40.8u
XCs3n g3n r3n cap_cmim w=40.8u l=40.8u
XCl3p out3p 0 cap_cmim w=12.9u l=12.9u
XCl3n out3n 0 cap_cmim w=12.9u l=12.9u
Rdf3p out3n d3p 200k
Rdf3n out3p d3n 200k
Rdb3p vb d3p 200k
Rdb3n vb d3n 200k
Sd3p d3p g3p hold 0 dcpath
Sd3n d3n g3n hold 0 dcpath
Vr3p rs3p 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 1.2)
Vr3n rs3n 0 PWL(0 0.6 {tstep} 0.6 {tstep+1n} 0)
Rr3p rs3p r3p 10
Rr3n rs3n r3n 10

.save v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.1n {tstep+tclk/2} {tstep-10n} 1n

.control
run
wrdata ota1_step.txt v(out1p)-v(out1n) v(out2p)-v(out2n) v(out3p)-v(out3n)

let t0 = 1u + 24*195.3125n + 195.3125n/2 + 2n
let worst = 0
foreach n 1 2 3
  if $n = 1
    let od = v(out1p) - v(out1n)
  end
  if $n = 2
    let od = v(out2p) - v(out2n)
  end
  if $n = 3
    let od = v(out3p) - v(out3n)
  end
  let k = 0
  let kend = 0
  while time[k] < t0 + 92n
    let kend = k
    let k = k + 1
  end
  let k = 0
  let kfin = 0
  while time[k] < t0 + 88n
    let kfin = k
    let k = k + 1
  end
  let final = mean(od[kfin,kend])
  let step = final - mean(od[0,3])
  let band = 0.001*abs(step)
  let last = 0
  let k = 0
  while k <= kend
    if time[k] >= t0
      if abs(od[k] - final) > band
        let last = k
      end
    end
    let k = k + 1
  end
  let e0 = abs(od[last] - final) - band
  let e1 = abs(od[last+1] - final) - band
  let exit = time[last] + (time[last+1] - time[last])*e0/(e0 - e1)
  let settle = (exit - t0)*1e9
  echo "code index $n: step = $&step V, settle = $&settle ns"
  if settle > worst
    let worst = settle
  end
  if $n = 1
    let settle_code0_ns = settle
  end
  if $n = 2
    let settle_code32_ns = settle
  end
  if $n = 3
    let settle_code63_ns = settle
  end
end
echo "settle_code0_ns = $&settle_code0_ns"
echo "settle_code32_ns = $&settle_code32_ns"
echo "settle_code63_ns = $&settle_code63_ns"
echo "settle_ns = $&worst"
quit
.endc
.end
