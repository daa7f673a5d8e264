bootstrapped switch on-resistance over the input range
* supplies and clock
Vddd vddd 0 PWL(0 0 1u {vddd})
Vck ckd 0 PULSE(0 {vddd} 1.5u 1n 1n 96.66n 195.3125n)
Rck ckd ck 50

* four switches, 5 mV across each
.param dv=5m
x03 in03 out03 ck vddd 0 bootsw
x05 in05 out05 ck vddd 0 bootsw
x07 in07 out07 ck vddd 0 bootsw
x09 in09 out09 ck vddd 0 bootsw
Vi03 in03 0 0.3
Vi05 in05 0 0.5
Vi07 in07 0 0.7
Vi09 in09 0 0.9
Vo03 out03 0 {0.3-dv}
Vo05 out05 0 {0.5-dv}
Vo07 out07 0 {0.7-dv}
Vo09 out09 0 {0.9-dv}

.save i(vo03) i(vo05) i(vo07) i(vo09) v(x05.gate) v(x09.gate)
* The supplies start at 0 V, and nodes held by capacitors alone leave ngspice to its transient
* fallback for the operating point. That is harmless, because the circuit then powers up
* through the supply ramp before anything is measured.
.tran 0.2n 3.2u
* the third closed phase, clear of its edges
.meas tran i03 avg i(vo03) from=1.91u to=1.97u
.meas tran i05 avg i(vo05) from=1.91u to=1.97u
.meas tran i07 avg i(vo07) from=1.91u to=1.97u
.meas tran i09 avg i(vo09) from=1.91u to=1.97u
.meas tran ron03_ohm param='dv/abs(i03)'
.meas tran ron05_ohm param='dv/abs(i05)'
.meas tran ron07_ohm param='dv/abs(i07)'
.meas tran ron09_ohm param='dv/abs(i09)'
.meas tran ron_max_ohm param='max(max(ron03_ohm,ron05_ohm),max(ron07_ohm,ron09_ohm))'
.meas tran vgs09 avg par('v(x09.gate)-0.9') from=1.91u to=1.97u
.end
