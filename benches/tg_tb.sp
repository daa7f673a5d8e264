transmission gate on-resistance over 0.33 to 0.87 V
* The second integrator's gate (N 2/1, P 4/1, wells on VDDD) and the CMFB gate
* (N 1/1, P 2/1, PMOS well on VDDA), both closed, 5 mV across each.
Vddd vddd 0 {vddd}
Vdda vdda 0 {vdd}
.param dv=5m

* INPUT LEVEL
Vin in 0 0.6
Eout out in vin_ref 0 1
Vref vin_ref 0 {-dv}

* SECOND INTEGRATOR GATE
XN2 in vddd a2 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XP2 a2 0 in vddd sg13_lv_pmos w=4u l=1u ng=1 m=1
Vs2 a2 out 0

* CMFB GATE
XN1 in vddd a1 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XP1 a1 0 in vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
Vs1 a1 out 0

.control
dc Vin 0.33 0.87 0.01
let r2 = 5e-3 / abs(i(Vs2))
let r1 = 5e-3 / abs(i(Vs1))
let sc2_kohm = vecmax(r2) / 1000
let cmfb_kohm = vecmax(r1) / 1000
let worst = (sc2_kohm gt cmfb_kohm) * sc2_kohm + (sc2_kohm le cmfb_kohm) * cmfb_kohm
let ron_max_kohm = worst
print sc2_kohm cmfb_kohm ron_max_kohm
quit
.endc
.end
