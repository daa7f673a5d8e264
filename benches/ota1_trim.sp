First integrator with CAL high, +0.25 V at the input and the trim code moved
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/sc1.spice

.param tclk=195.3125n tstart=1.2u

* SUPPLIES AND REFERENCES, ramped from 0 in 1 us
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

* INPUT AT +0.25 V, WHICH CAL MUST KEEP OFF CS1
Vinp inp_s 0 PWL(0 0 1u 0.725)
Rinp inp_s vinp 100
Vinn inn_s 0 PWL(0 0 1u 0.475)
Rinn inn_s vinn 100

* BIAS AND TRIM DAC
* The order of bias, loads, DAC and OTA follows the offset deck, so that a seed draws the same
* mismatch in both.
xbias ib iota2 icomp itrim vdda 0 bias
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xdac itrim trim0 trim1 trim2 trim3 trim4 trim5 trimp trimn vdda vddd 0 trimdac

* CLOCK, CAL AND THE BIT
Vclk clk_s 0 PULSE(0 {vddd} {tstart} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
Vcal cal_s 0 PWL(0 0 1u {vddd})
Rcal cal_s cal 1k
* The bit alternates 1, 0, 1, 0 from the start of each clock, so the reference charge cancels
* over every pair of clocks.
Vd d_s 0 PULSE(0 {vddd} {tstart+6n} 2n 2n {tclk-2n} {2*tclk})
Rd d_s d 1k

* TRIM CODE 32, 33, 34, 36, 40, 48, 31
* Each code starts 3 ns after the y1 read that ends the previous one, and holds for two clocks.
.param tc1={tstart+10*tclk+tclk/2-3n}
.param tc2={tc1+2*tclk} tc3={tc1+4*tclk} tc4={tc1+6*tclk} tc5={tc1+8*tclk} tc6={tc1+10*tclk}
Vt0 t0_s 0 PWL(0 0 {tc1} 0 {tc1+2n} {vddd} {tc2} {vddd} {tc2+2n} 0 {tc6} 0 {tc6+2n} {vddd})
Vt1 t1_s 0 PWL(0 0 {tc2} 0 {tc2+2n} {vddd} {tc3} {vddd} {tc3+2n} 0 {tc6} 0 {tc6+2n} {vddd})
Vt2 t2_s 0 PWL(0 0 {tc3} 0 {tc3+2n} {vddd} {tc4} {vddd} {tc4+2n} 0 {tc6} 0 {tc6+2n} {vddd})
Vt3 t3_s 0 PWL(0 0 {tc4} 0 {tc4+2n} {vddd} {tc5} {vddd} {tc5+2n} 0 {tc6} 0 {tc6+2n} {vddd})
Vt4 t4_s 0 PWL(0 0 {tc5} 0 {tc5+2n} {vddd})
Vt5 t5_s 0 PWL(0 0 1u {vddd} {tc6} {vddd} {tc6+2n} 0)
Rt0 t0_s trim0 1k
Rt1 t1_s trim1 1k
Rt2 t2_s trim2 1k
Rt3 t3_s trim3 1k
Rt4 t4_s trim4 1k
Rt5 t5_s trim5 1k

* FIRST INTEGRATOR
xdut vgp vgn y1p y1n vcm ib trimp trimn p1 p1b p2 p2b vdda vddd 0 ota1
XCy1p y1p 0 cap_cmim w=12.9u l=12.9u
XCy1n y1n 0 cap_cmim w=12.9u l=12.9u
xsc1 vinp vinn vcm vrefp vrefn vgp vgn y1p y1n p1 p2 sin scal dp dn dpb dnb vddd 0 sc1
xclk clk cal d p1 p1b p2 p2b p1d p2d sin scal dp dn dpb dnb p1db p2db vddd 0 clkgen
* sc2 and comp are absent, so their share of the phase loads stands here
Cp1d p1d 0 80f
Cp2d p2d 0 40f
Cp1db p1db 0 150f
Cp2db p2db 0 75f

.save v(y1p) v(y1n)
.tran 1n {tstart+22.5*tclk} 0 4n

.control
run
* y1 is read at the end of phase 1 of clocks 8 to 22, after the common-mode loop has settled
let y1 = v(y1p) - v(y1n)
let k = 8
while k le 22
  let ta = 1.2u + k*195.3125n + 195.3125n/2 - 12n
  let tb = ta + 8n
  meas tran yk avg y1 from=$&ta to=$&tb
  echo "y1_$&k = $&yk"
  let yk = 1e9
  let k = k + 1
end
quit
.endc
.end
