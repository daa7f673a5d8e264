reuna-trim modulator at +0.25 V differential DC, 256 clocks
.include $ROOT/benches/sdm_env.spice

* +0.25 V differential, CAL low, trim code 32
Vinp inp_s 0 0.725
Vinn inn_s 0 0.475
Vcal cal_s 0 0
Vt5 t5_s 0 {vddd}
Vt4 t4_s 0 0
Vt3 t3_s 0 0
Vt2 t2_s 0 0
Vt1 t1_s 0 0
Vt0 t0_s 0 0

* 8 clocks of warm-up for the common-mode loops, then 256 counted
.param first=8 counted=256
.save v(d) i(vdda) i(vddd)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tclk+(first+counted)*period}
.meas tran idda avg i(vdda) from={tclk+first*period} to={tclk+(first+counted)*period}
.meas tran iddd avg i(vddd) from={tclk+first*period} to={tclk+(first+counted)*period}
.meas tran power_mw param='-1e3*(vdd*idda+vddd*iddd)'
.control
run
wrdata d.txt v(d)
quit
.endc
.end
