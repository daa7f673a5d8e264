clock phases, non-overlap and delays

.param period=195.3125n
.param tclk=1.5u

* SUPPLY AND INPUTS
Vddd vddd 0 PWL(0 0 1u {vddd})
Vclk clks 0 PULSE(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
Rclk clks clk 50
Vd ds 0 PULSE(0 {vddd} {tclk+6n} 2n 2n {period-2n} {2*period})
Rd ds d 1k
Vcal cals 0 PULSE(0 {vddd} {tclk+3*period+40n} 2n 2n {3*period-2n} {6*period})
Rcal cals cal 1k
Vhalf half 0 {vddd/2}
Vper per 0 {period}
Vstart start 0 {tclk}

xdut clk cal d p1 p1b p2 p2b p1d p2d sin scal dp dn dpb dnb p1db p2db vddd 0 clkgen

* LOADS
Cp1 p1 0 0.2p
Cp2 p2 0 0.2p
Cp1b p1b 0 150f
Cp2b p2b 0 150f
Cp1d p1d 0 80f
Cp2d p2d 0 40f
Cp1db p1db 0 150f
Cp2db p2db 0 75f
Csin sin 0 120f
Cscal scal 0 120f
Cdp dp 0 30f
Cdn dn 0 30f
Cdpb dpb 0 30f
Cdnb dnb 0 30f

.save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p2d) v(p1db) v(p2db) v(sin) v(scal) v(dp) v(dn) v(dpb) v(dnb)
.save v(half) v(per) v(start) v(cal) i(Vddd)
.tran 0.5n 4.25u

.control
run
let h = v(half)[0]
let tp = v(per)[0]
let t0 = v(start)[0]
let big = 1
let gap = big

* The cycle loop collects, per edge window, the last phase-1 switch turning off and the first
* phase-2 switch turning on (and the reverse).  Edges outside the window are ignored, so a
* signal that does not toggle in a cycle (DP or DN, SIN or SCAL) drops out.
let k = 2
while k < 12
  let wa = t0 + (k + 0.25) * tp
  let wb = wa + 0.5 * tp
  let off1 = 0
  let on2 = big
  let off2 = 0
  let on1 = big
  foreach sig p1 p1d sin scal
    let tx = 0
    meas tran tx when v($sig)=$&h fall=1 td=$&wa
    if (tx lt wb) & (tx gt off1)
      let off1 = tx
    end
  end
  foreach sig p1b p1db
    let tx = 0
    meas tran tx when v($sig)=$&h rise=1 td=$&wa
    if (tx lt wb) & (tx gt off1)
      let off1 = tx
    end
  end
  foreach sig p2 p2d dp dn
    let tx = big
    meas tran tx when v($sig)=$&h rise=1 td=$&wa
    if (tx lt wb) & (tx lt on2)
      let on2 = tx
    end
  end
  foreach sig p2b p2db dpb dnb
    let tx = big
    meas tran tx when v($sig)=$&h fall=1 td=$&wa
    if (tx lt wb) & (tx lt on2)
      let on2 = tx
    end
  end
  let wa = wb
  let wb = wa + 0.5 * tp
  foreach sig p2 p2d dp dn
    let tx = 0
    meas tran tx when v($sig)=$&h fall=1 td=$&wa
    if (tx lt wb) & (tx gt off2)
      let off2 = tx
    end
  end
  foreach sig p2b p2db dpb dnb
    let tx = 0
    meas tran tx when v($sig)=$&h rise=1 td=$&wa
    if (tx lt wb) & (tx gt off2)
      let off2 = tx
    end
  end
  foreach sig p1 p1d sin scal
    let tx = big
    meas tran tx when v($sig)=$&h rise=1 td=$&wa
    if (tx lt wb) & (tx lt on1)
      let on1 = tx
    end
  end
  foreach sig p1b p1db
    let tx = big
    meas tran tx when v($sig)=$&h fall=1 td=$&wa
    if (tx lt wb) & (tx lt on1)
      let on1 = tx
    end
  end
  if (on2 - off1) lt gap
    let gap = on2 - off1
  end
  if (on1 - off2) lt gap
    let gap = on1 - off2
  end
  let k = k + 1
end
let nonoverlap_ns = gap * 1e9

* DELAYS IN ONE CYCLE
let ta = t0 + 4 * tp
meas tran dclkp1r trig v(clk) val=$&h rise=1 td=$&ta targ v(p1) val=$&h rise=1 td=$&ta
meas tran dclkp1f trig v(clk) val=$&h fall=1 td=$&ta targ v(p1) val=$&h fall=1 td=$&ta
meas tran dp1p1d trig v(p1) val=$&h fall=1 td=$&ta targ v(p1d) val=$&h fall=1 td=$&ta
meas tran dp2p2d trig v(p2) val=$&h fall=1 td=$&ta targ v(p2d) val=$&h fall=1 td=$&ta
meas tran dp1p2 trig v(p1) val=$&h fall=1 td=$&ta targ v(p2) val=$&h rise=1 td=$&ta
meas tran dp2p1 trig v(p2) val=$&h fall=1 td=$&ta targ v(p1) val=$&h rise=1 td=$&ta
meas tran ivddd avg i(Vddd) from=$&ta to=$&ta+8*tp
let clk_p1_rise_ns = dclkp1r * 1e9
let clk_p1_fall_ns = dclkp1f * 1e9
let p1_p1d_fall_ns = dp1p1d * 1e9
let p2_p2d_fall_ns = dp2p2d * 1e9
let p1_p2_gap_ns = dp1p2 * 1e9
let p2_p1_gap_ns = dp2p1 * 1e9
let supply_ua = -ivddd * 1e6
print nonoverlap_ns clk_p1_rise_ns clk_p1_fall_ns p1_p1d_fall_ns p2_p2d_fall_ns p1_p2_gap_ns p2_p1_gap_ns supply_ua

* CAL GATING, ONE WINDOW A CLOCK
* clkgen latches CAL while P2 is high, so clock k follows the level that CAL had in phase 2 of
* clock k-1. The window of clock k runs from the middle of that phase 2 for one period. A pulse
* must rise above and fall below half the supply inside the window, so a SIN or SCAL that is
* stuck at either level gives no pulse where one is due. Clock 0 is skipped, because the latch
* holds its power-up state until the first phase 2.
let cal_high_clocks = 0
let cal_low_clocks = 0
let sin_high = 0
let sin_low = 0
let scal_high = 0
let scal_low = 0
let k = 1
while k < 14
  let wa = t0 + (k - 0.25) * tp
  let wb = wa + tp
  let calk = -10
  let sinmax = -10
  let sinmin = 10
  let scalmax = -10
  let scalmin = 10
  meas tran calk find v(cal) at=$&wa
  meas tran sinmax max v(sin) from=$&wa to=$&wb
  meas tran sinmin min v(sin) from=$&wa to=$&wb
  meas tran scalmax max v(scal) from=$&wa to=$&wb
  meas tran scalmin min v(scal) from=$&wa to=$&wb
  if (calk lt -5) | (sinmax lt -5) | (sinmin gt 5) | (scalmax lt -5) | (scalmin gt 5)
    echo "error: a CAL gating measure failed in clock $&k"
    quit 1
  end
  let sin_pulse = (sinmax gt h) & (sinmin lt h)
  let scal_pulse = (scalmax gt h) & (scalmin lt h)
  if calk gt h
    let cal_high_clocks = cal_high_clocks + 1
    let sin_high = sin_high + (sinmax gt h)
    let scal_high = scal_high + scal_pulse
  else
    let cal_low_clocks = cal_low_clocks + 1
    let sin_low = sin_low + sin_pulse
    let scal_low = scal_low + (scalmax gt h)
  end
  let k = k + 1
end

* A missing pulse, or a CAL pattern other than the source's six high and seven low clocks,
* counts against the same figures, so a gate that never toggles cannot pass.
let pattern_error = abs(cal_high_clocks - 6) + abs(cal_low_clocks - 7)
let sin_pulses_cal_high = sin_high + (cal_low_clocks - sin_low) + pattern_error
let scal_pulses_cal_low = scal_low + (cal_high_clocks - scal_high) + pattern_error
echo "cal_high_clocks = $&cal_high_clocks"
echo "cal_low_clocks = $&cal_low_clocks"
echo "sin_pulses_cal_low = $&sin_low"
echo "scal_pulses_cal_high = $&scal_high"
echo "sin_pulses_cal_high = $&sin_pulses_cal_high"
echo "scal_pulses_cal_low = $&scal_pulses_cal_low"
quit
.endc
.end
