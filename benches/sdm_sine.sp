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

* 64 clocks of warm-up, then 4096 recorded
.param first=64 counted=4096
.save v(d)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 1n {tclk+(first+counted)*period}
.control
* A checkpoint every 256 recorded clocks writes the bits so far and prints how far the run got,
* so that a run cut short still leaves its record. The control block cannot read .param values,
* so the checkpoint times repeat tclk, first and period as numbers.
let k = 1
while k < 16
  let tk = 1.5e-6 + (64 + 256*k)*195.3125e-9
  stop when time = $&tk
  let k = k + 1
end
run
let k = 1
while k < 16
  wrdata d.txt v(d)
  let clocks = 256*k
  echo "checkpoint: $&clocks of 4096 recorded clocks"
  resume
  let k = k + 1
end
wrdata d.txt v(d)
echo "checkpoint: 4096 of 4096 recorded clocks"
quit
.endc
.end
