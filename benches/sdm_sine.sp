reuna-trim modulator with a -6 dBFS sine, 4096 clocks
.include $ROOT/benches/sdm_env.spice

* 6.25 kHz, five cycles in the record, 0.25 V differential peak
Vinp inp_s 0 SIN(0.6 0.125 6250)
Vinn inn_s 0 SIN(0.6 -0.125 6250)
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0

* 64 clocks of lead-in, then 4096 recorded
.param first=64 counted=4096
.save v(d)
* At t = 0 every supply is at 0 V and many nodes are held by capacitors alone, so
* ngspice reaches the operating point through its transient fallback. That is harmless:
* every node starts discharged, as at power-up, and the supplies ramp before the clock.
.tran 1n {tclk+(first+counted)*period}
.control
run
wrdata d.txt v(d)
quit
.endc
.end
