ota1 input-referred noise from .noise (an estimate, the clocked CMFB is frozen)


* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
xbias ib iota2 icomp itrim vdda 0 bias
xload2 iota2 iota2 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xload3 icomp icomp vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xloadt itrim itrim vdda vdda sg13_lv_pmos w=8u l=8u ng=16
* trim at mid-scale, 31.5 units each side
Itrimp 0 trimp 4.725u
Itrimn 0 trimn 4.725u
Vcm vcm 0 0.6
Vbias vb 0 0.1

* CLOCKS HELD IN PHASE 1
Vp1 p1 0 {vddd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vddd}

xdut inp inn outp outn vcm ib trimp trimn p1 p1b p2 p2b vdda vddd 0 ota1
Clp outp 0 2p
Cln outn 0 2p

* CMFB DC PATHS
* The SC CMFB holds each control node at its reference plus the sensed CM error.
* .op sees no DC path there, so ideal level shifts stand in for the loops.
Ecm1 cm1 0 vol='v(xdut.vb1) + 0.5*(v(xdut.xp) + v(xdut.xn)) - v(xdut.vx1r)'
Rcm1 cm1 xdut.cmc1 1k noisy=0
Ecm2 cm2 0 vol='v(ib) + 0.5*(v(outp) + v(outn)) - v(vcm)'
Rcm2 cm2 xdut.cmc2 1k noisy=0

* DC FEEDBACK, INPUTS SHORTED FOR AC
* The divider puts the gates at 0.35 V and stays at 1 Mohm, so that gate leakage
* cannot move them. The 1 uF caps short the gates to the source above 1 Hz, so
* the open-loop OTA is referred to its own input.
Rfp outn inp 1meg noisy=0
Rfn outp inn 1meg noisy=0
Rgp vb inp 1meg noisy=0
Rgn vb inn 1meg noisy=0
Cip inp src 1u
Cin inn 0 1u
Vsrc src 0 dc 0 ac 1

.noise v(outp,outn) Vsrc dec 20 10 10meg

.control
op
* The loop holds the gates at minus the input offset.
let offset_mv = -(v(inp) - v(inn))*1e3
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
echo "offset_mv = $&offset_mv"
echo "first_stage_p_v = $&xp_v"
echo "first_stage_n_v = $&xn_v"
run
setplot noise1
let density = inoise_spectrum
let f = frequency
let k = 0
let floor = 0
while k < length(f)
  if f[k] <= 1e6
    let floor = density[k]
  end
  let k = k + 1
end
let thermal_nv = floor*1e9
let total = 0
let k = 1
while k < length(f)
  if f[k] <= 20e3
    let excess0 = density[k-1]^2 - floor^2
    let excess1 = density[k]^2 - floor^2
    let total = total + 0.5*(excess0 + excess1)*(f[k] - f[k-1])
  end
  let k = k + 1
end
let flicker_uv = sqrt(total)*1e6
echo "thermal_nv = $&thermal_nv"
echo "flicker_uv = $&flicker_uv"
quit
.endc
.end
