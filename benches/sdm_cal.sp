reuna-trim modulator with CAL high at trim codes 0 and 63
.include $ROOT/benches/sdm_env.spice

* +0.25 V at the input must not reach the integrator while CAL is high
Vinp inp_s 0 0.725
Vinn inn_s 0 0.475
Vcal cal_s 0 {vddd}

* code 0 for the first window, code 63 from clock 280 on
.param first=24 counted=256 wait=16
.param tswitch={tclk+(first+counted)*period+period/4}
Vt5 t5_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})
Vt4 t4_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})
Vt3 t3_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})
Vt2 t2_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})
Vt1 t1_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})
Vt0 t0_s 0 PWL(0 0 {tswitch} 0 {tswitch+2n} {vddd})

.save v(d)
.tran 1n {tclk+(first+2*counted+wait)*period}
.control
run
wrdata d.txt v(d)
.endc
.end
