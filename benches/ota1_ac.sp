ota1 phase margin from loop gain by voltage and current injection in transient

.param tclk=195.3125n vamp=1m iamp=3u f0={1/(16*tclk)}

* SUPPLIES AND BIAS
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n
Vbias vbsrc 0 0.1
Rbias vbsrc vb 10
Cbias vb 0 1n

* POWER-UP PRECHARGE
* The virtual grounds settle through 100 kohm and about 13 pF, 1.4 us at a time, and took
* about 8 us to come within 1 mV at ss_cold. Ideal bench switches hold them at 0.35 V until the tones
* start, and are open (1e15 ohm) through the measurement.
Vpre pre 0 0.35
Vhold hold 0 PWL(0 1 1.75u 1 {1.75u+1n} 0)
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e15
Spre1p fb1p pre hold 0 precharge
Spre1n fb1n pre hold 0 precharge
Spre2p fb2p pre hold 0 precharge
Spre2n fb2n pre hold 0 precharge
Spre3p fb3p pre hold 0 precharge
Spre3n fb3n pre hold 0 precharge
Spre4p fb4p pre hold 0 precharge
Spre4n fb4n pre hold 0 precharge

* TRIM CODE 32 ON EVERY COPY
Rhi vddd hi 1k
Rlo lo 0 1k

* CLOCK PHASES
Vp1 p1s 0 PULSE(0 {vddd} {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp1b p1bs 0 PULSE({vddd} 0 {1u+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2 p2s 0 PULSE(0 {vddd} {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Vp2b p2bs 0 PULSE({vddd} 0 {1u+tclk/2+2n} 1n 1n {tclk/2-4n} {tclk})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* Four copies of the loop: the phase-2 and phase-1 networks, each once with
* voltage injection and once with current injection at the same tones. The
* gates load the feedback node too heavily for voltage injection alone above
* about 100 MHz, so the two are combined as in Middlebrook's method.

* PHASE 2 NETWORK, VOLTAGE INJECTION
xbias1 ib1 iota2_1 icomp1 itrim1 vdda 0 bias
xload2_1 iota2_1 iota2_1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_1 icomp1 icomp1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac1 itrim1 lo lo lo lo lo hi trimp1 trimn1 vdda vddd 0 trimdac
xdut1 x1p x1n out1p out1n vcm ib1 trimp1 trimn1 p1 p1b p2 p2b vdda vddd 0 ota1
XCf1p out1p fb1n cap_cmim w=70.7u l=70.7u
XCf1n out1n fb1p cap_cmim w=70.7u l=70.7u
XCv1p fb1p 0 cap_cmim w=18.2u l=18.2u
XCv1n fb1n 0 cap_cmim w=18.2u l=18.2u
XCs1p fb1p 0 cap_cmim w=40.8u l=40.8u
XCs1n fb1n 0 cap_cmim w=40.8u l=40.8u
Rdf1p out1n fb1p 200k
Rdf1n out1p fb1n 200k
Rdb1p vb fb1p 200k
Rdb1n vb fb1n 200k
Vx1p g1p x1p 0
Vx1n g1n x1n 0
Vi1p0 fb1p i1p1 SIN(0 {vamp} {31*f0} 1.75u)
Vi1p1 i1p1 i1p2 SIN(0 {vamp} {63*f0} 1.75u)
Vi1p2 i1p2 i1p3 SIN(0 {vamp} {95*f0} 1.75u)
Vi1p3 i1p3 i1p4 SIN(0 {vamp} {127*f0} 1.75u)
Vi1p4 i1p4 i1p5 SIN(0 {vamp} {159*f0} 1.75u)
Vi1p5 i1p5 i1p6 SIN(0 {vamp} {223*f0} 1.75u)
Vi1p6 i1p6 i1p7 SIN(0 {vamp} {319*f0} 1.75u)
Vi1p7 i1p7 i1p8 SIN(0 {vamp} {479*f0} 1.75u)
Vi1p8 i1p8 i1p9 SIN(0 {vamp} {639*f0} 1.75u)
Vi1p9 i1p9 g1p SIN(0 {vamp} {959*f0} 1.75u)
Vi1n0 fb1n i1n1 SIN(0 {-vamp} {31*f0} 1.75u)
Vi1n1 i1n1 i1n2 SIN(0 {-vamp} {63*f0} 1.75u)
Vi1n2 i1n2 i1n3 SIN(0 {-vamp} {95*f0} 1.75u)
Vi1n3 i1n3 i1n4 SIN(0 {-vamp} {127*f0} 1.75u)
Vi1n4 i1n4 i1n5 SIN(0 {-vamp} {159*f0} 1.75u)
Vi1n5 i1n5 i1n6 SIN(0 {-vamp} {223*f0} 1.75u)
Vi1n6 i1n6 i1n7 SIN(0 {-vamp} {319*f0} 1.75u)
Vi1n7 i1n7 i1n8 SIN(0 {-vamp} {479*f0} 1.75u)
Vi1n8 i1n8 i1n9 SIN(0 {-vamp} {639*f0} 1.75u)
Vi1n9 i1n9 g1n SIN(0 {-vamp} {959*f0} 1.75u)

* PHASE 1 NETWORK, VOLTAGE INJECTION
xbias2 ib2 iota2_2 icomp2 itrim2 vdda 0 bias
xload2_2 iota2_2 iota2_2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_2 icomp2 icomp2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac2 itrim2 lo lo lo lo lo hi trimp2 trimn2 vdda vddd 0 trimdac
xdut2 x2p x2n out2p out2n vcm ib2 trimp2 trimn2 p1 p1b p2 p2b vdda vddd 0 ota1
XCf2p out2p fb2n cap_cmim w=70.7u l=70.7u
XCf2n out2n fb2p cap_cmim w=70.7u l=70.7u
XCv2p fb2p 0 cap_cmim w=18.2u l=18.2u
XCv2n fb2n 0 cap_cmim w=18.2u l=18.2u
XCl2p out2p 0 cap_cmim w=12.9u l=12.9u
XCl2n out2n 0 cap_cmim w=12.9u l=12.9u
Rdf2p out2n fb2p 200k
Rdf2n out2p fb2n 200k
Rdb2p vb fb2p 200k
Rdb2n vb fb2n 200k
Vx2p g2p x2p 0
Vx2n g2n x2n 0
Vi2p0 fb2p i2p1 SIN(0 {vamp} {31*f0} 1.75u)
Vi2p1 i2p1 i2p2 SIN(0 {vamp} {63*f0} 1.75u)
Vi2p2 i2p2 i2p3 SIN(0 {vamp} {95*f0} 1.75u)
Vi2p3 i2p3 i2p4 SIN(0 {vamp} {127*f0} 1.75u)
Vi2p4 i2p4 i2p5 SIN(0 {vamp} {159*f0} 1.75u)
Vi2p5 i2p5 i2p6 SIN(0 {vamp} {223*f0} 1.75u)
Vi2p6 i2p6 i2p7 SIN(0 {vamp} {319*f0} 1.75u)
Vi2p7 i2p7 i2p8 SIN(0 {vamp} {479*f0} 1.75u)
Vi2p8 i2p8 i2p9 SIN(0 {vamp} {639*f0} 1.75u)
Vi2p9 i2p9 g2p SIN(0 {vamp} {959*f0} 1.75u)
Vi2n0 fb2n i2n1 SIN(0 {-vamp} {31*f0} 1.75u)
Vi2n1 i2n1 i2n2 SIN(0 {-vamp} {63*f0} 1.75u)
Vi2n2 i2n2 i2n3 SIN(0 {-vamp} {95*f0} 1.75u)
Vi2n3 i2n3 i2n4 SIN(0 {-vamp} {127*f0} 1.75u)
Vi2n4 i2n4 i2n5 SIN(0 {-vamp} {159*f0} 1.75u)
Vi2n5 i2n5 i2n6 SIN(0 {-vamp} {223*f0} 1.75u)
Vi2n6 i2n6 i2n7 SIN(0 {-vamp} {319*f0} 1.75u)
Vi2n7 i2n7 i2n8 SIN(0 {-vamp} {479*f0} 1.75u)
Vi2n8 i2n8 i2n9 SIN(0 {-vamp} {639*f0} 1.75u)
Vi2n9 i2n9 g2n SIN(0 {-vamp} {959*f0} 1.75u)

* PHASE 2 NETWORK, CURRENT INJECTION
xbias3 ib3 iota2_3 icomp3 itrim3 vdda 0 bias
xload2_3 iota2_3 iota2_3 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_3 icomp3 icomp3 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac3 itrim3 lo lo lo lo lo hi trimp3 trimn3 vdda vddd 0 trimdac
xdut3 x3p x3n out3p out3n vcm ib3 trimp3 trimn3 p1 p1b p2 p2b vdda vddd 0 ota1
XCf3p out3p fb3n cap_cmim w=70.7u l=70.7u
XCf3n out3n fb3p cap_cmim w=70.7u l=70.7u
XCv3p fb3p 0 cap_cmim w=18.2u l=18.2u
XCv3n fb3n 0 cap_cmim w=18.2u l=18.2u
XCs3p fb3p 0 cap_cmim w=40.8u l=40.8u
XCs3n fb3n 0 cap_cmim w=40.8u l=40.8u
Rdf3p out3n fb3p 200k
Rdf3n out3p fb3n 200k
Rdb3p vb fb3p 200k
Rdb3n vb fb3n 200k
Vx3p g3p x3p 0
Vx3n g3n x3n 0
Vs3p fb3p g3p 0
Vs3n fb3n g3n 0
Ii3p0 0 g3p SIN(0 {iamp} {31*f0} 1.75u)
Ii3p1 0 g3p SIN(0 {iamp} {63*f0} 1.75u)
Ii3p2 0 g3p SIN(0 {iamp} {95*f0} 1.75u)
Ii3p3 0 g3p SIN(0 {iamp} {127*f0} 1.75u)
Ii3p4 0 g3p SIN(0 {iamp} {159*f0} 1.75u)
Ii3p5 0 g3p SIN(0 {iamp} {223*f0} 1.75u)
Ii3p6 0 g3p SIN(0 {iamp} {319*f0} 1.75u)
Ii3p7 0 g3p SIN(0 {iamp} {479*f0} 1.75u)
Ii3p8 0 g3p SIN(0 {iamp} {639*f0} 1.75u)
Ii3p9 0 g3p SIN(0 {iamp} {959*f0} 1.75u)
Ii3n0 0 g3n SIN(0 {-iamp} {31*f0} 1.75u)
Ii3n1 0 g3n SIN(0 {-iamp} {63*f0} 1.75u)
Ii3n2 0 g3n SIN(0 {-iamp} {95*f0} 1.75u)
Ii3n3 0 g3n SIN(0 {-iamp} {127*f0} 1.75u)
Ii3n4 0 g3n SIN(0 {-iamp} {159*f0} 1.75u)
Ii3n5 0 g3n SIN(0 {-iamp} {223*f0} 1.75u)
Ii3n6 0 g3n SIN(0 {-iamp} {319*f0} 1.75u)
Ii3n7 0 g3n SIN(0 {-iamp} {479*f0} 1.75u)
Ii3n8 0 g3n SIN(0 {-iamp} {639*f0} 1.75u)
Ii3n9 0 g3n SIN(0 {-iamp} {959*f0} 1.75u)

* PHASE 1 NETWORK, CURRENT INJECTION
xbias4 ib4 iota2_4 icomp4 itrim4 vdda 0 bias
xload2_4 iota2_4 iota2_4 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3_4 icomp4 icomp4 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac4 itrim4 lo lo lo lo lo hi trimp4 trimn4 vdda vddd 0 trimdac
xdut4 x4p x4n out4p out4n vcm ib4 trimp4 trimn4 p1 p1b p2 p2b vdda vddd 0 ota1
XCf4p out4p fb4n cap_cmim w=70.7u l=70.7u
XCf4n out4n fb4p cap_cmim w=70.7u l=70.7u
XCv4p fb4p 0 cap_cmim w=18.2u l=18.2u
XCv4n fb4n 0 cap_cmim w=18.2u l=18.2u
XCl4p out4p 0 cap_cmim w=12.9u l=12.9u
XCl4n out4n 0 cap_cmim w=12.9u l=12.9u
Rdf4p out4n fb4p 200k
Rdf4n out4p fb4n 200k
Rdb4p vb fb4p 200k
Rdb4n vb fb4n 200k
Vx4p g4p x4p 0
Vx4n g4n x4n 0
Vs4p fb4p g4p 0
Vs4n fb4n g4n 0
Ii4p0 0 g4p SIN(0 {iamp} {31*f0} 1.75u)
Ii4p1 0 g4p SIN(0 {iamp} {63*f0} 1.75u)
Ii4p2 0 g4p SIN(0 {iamp} {95*f0} 1.75u)
Ii4p3 0 g4p SIN(0 {iamp} {127*f0} 1.75u)
Ii4p4 0 g4p SIN(0 {iamp} {159*f0} 1.75u)
Ii4p5 0 g4p SIN(0 {iamp} {223*f0} 1.75u)
Ii4p6 0 g4p SIN(0 {iamp} {319*f0} 1.75u)
Ii4p7 0 g4p SIN(0 {iamp} {479*f0} 1.75u)
Ii4p8 0 g4p SIN(0 {iamp} {639*f0} 1.75u)
Ii4p9 0 g4p SIN(0 {iamp} {959*f0} 1.75u)
Ii4n0 0 g4n SIN(0 {-iamp} {31*f0} 1.75u)
Ii4n1 0 g4n SIN(0 {-iamp} {63*f0} 1.75u)
Ii4n2 0 g4n SIN(0 {-iamp} {95*f0} 1.75u)
Ii4n3 0 g4n SIN(0 {-iamp} {127*f0} 1.75u)
Ii4n4 0 g4n SIN(0 {-iamp} {159*f0} 1.75u)
Ii4n5 0 g4n SIN(0 {-iamp} {223*f0} 1.75u)
Ii4n6 0 g4n SIN(0 {-iamp} {319*f0} 1.75u)
Ii4n7 0 g4n SIN(0 {-iamp} {479*f0} 1.75u)
Ii4n8 0 g4n SIN(0 {-iamp} {639*f0} 1.75u)
Ii4n9 0 g4n SIN(0 {-iamp} {959*f0} 1.75u)

.save v(fb1p) v(fb1n) v(g1p) v(g1n) v(fb2p) v(fb2n) v(g2p) v(g2n)
.save i(vs3p) i(vs3n) i(vx3p) i(vx3n) i(vs4p) i(vs4n) i(vx4p) i(vx4n)
* The window is 16 clocks, an exact period of every tone and of the clock.
* The clocked circuit folds the tones onto each other, so the figures depend on where the tones
* start within the 16-clock period. They start at 1.75 us, which is 8 us less two such periods,
* as in the earlier deck with its 10 us warm-up. A start at 2 us moved the phase margin by 0.5 degree.
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.1n {3.5u+16*tclk} 3.5u 0.25n

.control
run
linearize
let last = length(time) - 2
compose tones values 31 63 95 127 159 223 319 479 639 959
let fstep = 5.12e6/16
let pm_both = vector(2)
foreach config 1 2
  if $config = 1
    let vf = v(fb1p) - v(fb1n)
    let vg = v(g1p) - v(g1n)
    let iy = i(vs3p) - i(vs3n)
    let ix = i(vx3p) - i(vx3n)
  else
    let vf = v(fb2p) - v(fb2n)
    let vg = v(g2p) - v(g2n)
    let iy = i(vs4p) - i(vs4n)
    let ix = i(vx4p) - i(vx4n)
  end
  let mags = vector(length(tones))
  let phases = vector(length(tones))
  let k = 0
  while k < length(tones)
    let w = 2*pi*tones[k]*fstep*(time - time[0])
    let c = cos(w[0,last])
    let s = sin(w[0,last])

    * complex amplitudes as mean(x cos) - j mean(x sin)
    let ar = mean(vf[0,last]*c)
    let ai = -mean(vf[0,last]*s)
    let br = mean(vg[0,last]*c)
    let bi = -mean(vg[0,last]*s)
    let den = br*br + bi*bi
    let tvr = -(ar*br + ai*bi)/den
    let tvi = -(ai*br - ar*bi)/den
    let ar = mean(iy[0,last]*c)
    let ai = -mean(iy[0,last]*s)
    let br = mean(ix[0,last]*c)
    let bi = -mean(ix[0,last]*s)
    let den = br*br + bi*bi
    let tir = -(ar*br + ai*bi)/den
    let tii = -(ai*br - ar*bi)/den

    * T = (Tv Ti - 1)/(Tv + Ti + 2)
    let nr = tvr*tir - tvi*tii - 1
    let ni = tvr*tii + tvi*tir
    let dr = tvr + tir + 2
    let di = tvi + tii
    let den = dr*dr + di*di
    let tr = (nr*dr + ni*di)/den
    let ti = (ni*dr - nr*di)/den
    let mags[k] = sqrt(tr*tr + ti*ti)
    let phases[k] = 180/pi*atan(ti/tr)
    if tr < 0
      if ti > 0
        let phases[k] = phases[k] + 180
      else
        let phases[k] = phases[k] - 180
      end
    end
    if k > 0
      while phases[k] > phases[k-1] + 180
        let phases[k] = phases[k] - 360
      end
      while phases[k] < phases[k-1] - 180
        let phases[k] = phases[k] + 360
      end
    end
    let fmhz = tones[k]*fstep/1e6
    let mk = mags[k]
    let pk = phases[k]
    let tvm = sqrt(tvr*tvr + tvi*tvi)
    echo "network $config: $&fmhz MHz |T| = $&mk phase = $&pk (voltage injection alone |Tv| = $&tvm)"
    let k = k + 1
  end

  * margin at the last unity crossing
  let cross = -1
  let k = 1
  while k < length(tones)
    if mags[k-1] >= 1
      if mags[k] < 1
        let cross = k
      end
    end
    let k = k + 1
  end
  if mags[length(tones)-1] >= 1
    let cross = -1
  end
  if cross < 0
    let pm_both[$config - 1] = -999
  else
    let a = log(mags[cross-1])
    let b = log(mags[cross])
    let x = a/(a - b)
    let phase_cross = phases[cross-1] + x*(phases[cross] - phases[cross-1])
    let pm_both[$config - 1] = 180 + phase_cross
  end
end
let pm_phase2_deg = pm_both[0]
let pm_phase1_deg = pm_both[1]
let pm_deg = pm_phase2_deg
if pm_phase1_deg < pm_deg
  let pm_deg = pm_phase1_deg
end
echo "pm_phase2_deg = $&pm_phase2_deg"
echo "pm_phase1_deg = $&pm_phase1_deg"
echo "pm_deg = $&pm_deg"
quit
.endc
.end
