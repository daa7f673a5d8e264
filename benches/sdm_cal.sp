reuna-trim modulator with CAL high at a fixed trim code
.include $ROOT/benches/sdm_env.spice

* +0.25 V at the input must not reach the integrator while CAL is high
Vinp inp_s 0 0.725
Vinn inn_s 0 0.475
Vcal cal_s 0 {vddd}

* trim code {code}, bit by bit
Vt5 t5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
Vt4 t4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vt3 t3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vt2 t2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vt1 t1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vt0 t0_s 0 {vddd*(code-2*floor(code/2))}

* 8 clocks of warm-up for the common-mode loops, then 256 counted
.param first=8 counted=256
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
