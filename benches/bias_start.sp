bias start-up after a supply ramp of ramp_us

* SUPPLY AND LOADS
Vdda vdda 0 PWL(0 0 {ramp_us*1u} {vdd})
Vramp ramp 0 {ramp_us}
xdut iota1 iota2 icomp itrim vdda 0 bias
Vm1 vdda s1 0
xload1 iota1 iota1 s1 vdda sg13_lv_pmos w=8u l=2u ng=4
Vm2 vdda s2 0
xload2 iota2 iota2 s2 vdda sg13_lv_pmos w=8u l=2u ng=4
Vm3 vdda s3 0
xload3 icomp icomp s3 vdda sg13_lv_pmos w=8u l=2u ng=4
Vmt vdda st 0
xloadt itrim itrim st vdda sg13_lv_pmos w=8u l=8u ng=16

.save i(Vm1) i(Vm2) i(Vm3) i(Vmt) i(Vdda) v(ramp) v(vdda)
.tran 20n 130u

.control
run
* A bias that never starts must void the run, so the first crossing of half the
* nominal 10 uA is measured, and its absence leaves t_on undefined.
meas tran t_on when i(Vm1)=5e-6 rise=1
let iref = i(Vm1)
let last = length(iref) - 1
let final = iref[last]
let outside = abs(iref - final) gt 0.05 * abs(final)
let leave = vecmax(outside * time)
let ready = (leave gt t_on) * leave + (leave le t_on) * t_on
let settle = (ready - v(ramp)[0] * 1e-6) * 1e6
let start_us = settle * (settle gt 0) + 0
let iota1_ua = final * 1e6
let iota2_ua = i(Vm2)[last] * 1e6
let icomp_ua = i(Vm3)[last] * 1e6
let itrim_ua = i(Vmt)[last] * 1e6
let supply_ua = -i(Vdda)[last] * 1e6
let on_us = t_on * 1e6
print start_us on_us iota1_ua iota2_ua icomp_ua itrim_ua supply_ua
quit
.endc
.end
