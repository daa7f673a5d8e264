reuna-trim modulator tracking a -6 dBFS 20 kHz sine, two half-period windows, with supply power and swing
.include $ROOT/benches/sdm_env.spice

* 0.25 V differential peak at 20 kHz, 256 clocks a period
* The sine starts at phase 0 in clock 6, whose sample reaches the bit of clock 8,
* so each 128-clock window holds one half period.
Vinp inp_s 0 SIN(0.6 0.125 20k {tclk+6*period})
Vinn inn_s 0 SIN(0.6 -0.125 20k {tclk+6*period})
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0

* 8 clocks of warm-up, then two windows of 128
* The warm-up covers the common-mode loops, which take about eight clocks after power-up at ss_cold.
.param first=8 counted=256
.save v(d) v(vdda) v(vddd) i(vdda) i(vddd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tclk+(first+counted)*period}
.control
run
wrdata d.txt v(d)

* COUNTED WINDOWS
let t0 = 1.5u + 8*195.3125n
let t1 = t0 + 256*195.3125n

* SUPPLY POWER
let supply = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
meas tran power_w avg supply from=$&t0 to=$&t1
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* PEAK DIFFERENTIAL SWING
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
meas tran y1_high max y1 from=$&t0 to=$&t1
meas tran y1_low min y1 from=$&t0 to=$&t1
meas tran y2_high max y2 from=$&t0 to=$&t1
meas tran y2_low min y2 from=$&t0 to=$&t1
let y1_swing = (y1_high - y1_low)/2 + abs(y1_high + y1_low)/2
let y2_swing = (y2_high - y2_low)/2 + abs(y2_high + y2_low)/2
echo "y1_swing = $&y1_swing"
echo "y2_swing = $&y2_swing"
quit
.endc
.end
