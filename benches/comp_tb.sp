comparator decision time and input-referred offset
.include $ROOT/build/sim/bias.spice

* SUPPLIES
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})
Vsa vdda vdda_dut 0
Vsd vddd vddd_dut 0

* BIAS
* ICOMP feeds the comparator, the other mirrors end in PMOS diodes as in
* bias_start.
xbias iota1 iota2 ib itrim vdda 0 bias
xload1 iota1 iota1 vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=8u l=2u ng=4
xloadt itrim itrim vdda vdda sg13_lv_pmos w=8u l=8u ng=16

* STROBE
* CK is phase 1: high while CLK is high, 1 ns edges, through 50 ohm.
.param period=195.3125n half=97.65625n
Vck ck_src 0 PULSE(0 {vddd} 1n 1n 1n {half-4n} {period})
Rck ck_src ck 50

* INPUTS
* Differential input is the tracking level plus the test steps, around 0.6 V,
* each side through 5 kohm and 0.5 pF like an ota2 output.
Binp inp_src 0 V = 0.6 + (v(trk) + v(step))/2
Binn inn_src 0 V = 0.6 - (v(trk) + v(step))/2
Rinp inp_src inp 5k
Rinn inn_src inn 5k
XCinp inp 0 cap_cmim w=18.2u l=18.2u m=1
XCinn inn 0 cap_cmim w=18.2u l=18.2u m=1
Xdut inp inn ck d db ib vdda_dut vddd_dut 0 comp
XCd d 0 cap_cmim w=3u l=3u m=1
XCdb db 0 cap_cmim w=3u l=3u m=1

* OFFSET SEARCH
* After each strobe the tracking level moves against the bit during phase 2.
* The step starts at 6 mV and shrinks by 0.8 per clock, which covers +-30 mV
* and ends below 1 uV after 45 strobes.
.param searchstart=2.05078125u tau=875.3n
Ven en 0 PULSE(0 1 {searchstart+20n} 1n 1n 50n {period})
Vsearch search 0 PWL(0 0 {searchstart} 0 {searchstart+1n} 1 {searchstart+45*period} 1 {searchstart+45*period+1n} 0)
Btrk 0 trk I = v(en)*v(search)*(v(d) > 0.5*{vddd} ? -120n : 120n)*exp(-(time-{searchstart})/{tau})
Ctrk trk 0 1p
Rtrk trk 0 1e15

* The tracking level starts at 1 mV, because an exactly balanced input holds
* the latch at its metastable point and the solver stalls there at ss_cold.
.ic v(trk)=1m

* DECISION STEPS
* Each 1 mV decision follows a 20 mV one of the other sign, so that D must move.
.param tsteps={searchstart+45*period+30n}
Vstep step 0 PWL(0 0 {tsteps} 0 {tsteps+1n} -20m
+ {tsteps+period} -20m {tsteps+period+1n} 1m
+ {tsteps+2*period} 1m {tsteps+2*period+1n} 20m
+ {tsteps+3*period} 20m {tsteps+3*period+1n} -1m)

.save v(ck) v(d) v(db) v(trk) v(step) i(Vsa) i(Vsd)
.tran 1n {tsteps+4*period}

.meas tran offset_mv find par('1000*v(trk)') at={tsteps}
.meas tran delay_one TRIG v(ck) VAL={0.5*vddd} RISE=1 TD={tsteps+period} TARG v(d) VAL={0.9*vddd} RISE=1 TD={tsteps+period}
.meas tran delay_zero TRIG v(ck) VAL={0.5*vddd} RISE=1 TD={tsteps+3*period} TARG v(d) VAL={0.1*vddd} FALL=1 TD={tsteps+3*period}
.meas tran decision_ns param='max(delay_one,delay_zero)*1e9'

* SUPPLY CURRENT
* Averaged over the four clocks before the search, strobing at zero input
.meas tran idda avg i(Vsa) from={searchstart-4*period} to={searchstart}
.meas tran iddd avg i(Vsd) from={searchstart-4*period} to={searchstart}
.meas tran idda_ua param='idda*1e6'
.meas tran iddd_ua param='iddd*1e6'
.end
