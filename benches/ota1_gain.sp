ota1 DC gain in transient with both CMFB loops clocked

.param tclk=195.3125n vswing=0.4

* SUPPLIES
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vota vdda vdda_ota 0
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcm 10
Ccm vcm 0 1n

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

* SLOW RESISTIVE LOOP
* The input CM of 0.1 V puts the gates at 0.35 V with the outputs at 0.6 V.
Vsp sp 0 PWL(0 0.1 3.5u 0.1 4.5u {0.1+vswing/2} 22u {0.1+vswing/2} 23u {0.1-vswing/2})
Vsn sn 0 PWL(0 0.1 3.5u 0.1 4.5u {0.1-vswing/2} 22u {0.1-vswing/2} 23u {0.1+vswing/2})
Rinp sp inp 1meg
Rinn sn inn 1meg
Rfp outn inp 1meg
Rfn outp inn 1meg
Clp outp 0 2p
Cln outn 0 2p

xdut inp inn outp outn vcm ib trimp trimn p1 p1b p2 p2b vdda_ota vddd 0 ota1

.save v(inp) v(inn) v(outp) v(outn) i(vota)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 2n 41u 0 5n

* AVERAGES OVER WHOLE CLOCKS
* Each window starts 5 us after the input ramp ends. The loop rings for about 4 us after a step,
* and a power-up straight into the first level rang for 10 us, so the input waits at zero
* until the supply is up.
.meas tran vin_a avg par('v(inp)-v(inn)') from={22u-64*tclk} to=22u
.meas tran vout_a avg par('v(outp)-v(outn)') from={22u-64*tclk} to=22u
.meas tran vin_b avg par('v(inp)-v(inn)') from={40.5u-64*tclk} to=40.5u
.meas tran vout_b avg par('v(outp)-v(outn)') from={40.5u-64*tclk} to=40.5u
.meas tran vcm_out avg par('(v(outp)+v(outn))/2') from={40.5u-64*tclk} to=40.5u
.meas tran idd avg i(vota) from={22u-64*tclk} to=22u
.meas tran gain_db param='20*log10(abs((vout_a-vout_b)/(vin_a-vin_b)))'
.meas tran supply_ua param='idd*1e6'
.end
