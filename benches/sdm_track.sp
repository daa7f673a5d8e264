reuna-trim modulator tracking a -6 dBFS 10 kHz sine, two half-period windows
.include $ROOT/benches/sdm_env.spice

* 0.25 V differential peak at 10 kHz, 512 clocks a period
* The sine starts at phase 0 in clock 22, whose sample reaches the bit of clock 24,
* so each 256-clock window holds one half period.
Vinp inp_s 0 SIN(0.6 0.125 10k {tclk+22*period})
Vinn inn_s 0 SIN(0.6 -0.125 10k {tclk+22*period})
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0

* 24 clocks of lead-in, then two windows of 256
.param first=24 counted=512
.save v(d)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tclk+(first+counted)*period}
.control
run
wrdata d.txt v(d)
quit
.endc
.end
