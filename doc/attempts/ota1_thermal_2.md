# ota1 thermal noise, attempt 2: input pair twice as wide

## Change

On a copy of the ota1 netlist (build/ota1_attempts/ota_t2.spice), with the bias of attempt 1:

| device | before | attempt |
|---|---|---|
| MIP, MIN | w=100u l=1.5u ng=20 | w=200u l=1.5u ng=40 |
| CCP, CCN (Cc) | 30.5 x 30.5 um, 1.40 pF | 33.4 x 33.4 um, 1.67 pF |

gm1 rises by 26 to 27 % (0.566 / 0.612 / 0.573 mS), which would take the trim step to 0.58 to 0.62 mV, so the trim reference was scaled by the same factor for the settling run (M11 w=0.48u, M14 w=7.6u, R2 l=163.6u), which gives an operating-point step estimate of 0.73 to 0.77 mV.

## Figures

Noise from the ota1_noise deck and settling from the ota1_settle deck, each run by plain ngspice with the header that `signoff sim` writes for the corner (same models, options and temperature), on the copy. The phase margin is an AC loop-gain estimate with ideal CMFB level shifts (Middlebrook's voltage and current injection, lower of the phase-1 and phase-2 networks), not the ota1_ac bench, which was not run. On the unchanged circuit that estimate reads 68.2 / 71.5 / 62.3 deg where ota1_ac reads 70.9 / 74.2 / 64.2 deg.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_thermal (nV/rtHz, at most 12) | 10.26 | 8.65 | 11.17 |
| ota1_flicker (uV, at most 4.5) | 5.64 | 5.07 | 6.02 |
| phase margin, AC estimate (deg) | 64.3 | 68.9 | 57.0 |
| ota1_settle (ns, at most 80) | not run | 86.1 | not run |
| ota1_gain | not run | not run | not run |

## Outcome

Not kept. The thermal row is met at every corner, but the step in the first integrator takes 86.1 ns at ss_cold (worst at trim code 0, 76.3 ns at code 32), and the phase-margin estimate falls by 5 degrees at ff_hot. The wider pair doubles the gate capacitance at the virtual ground and the trim reference adds 27 % to the end-code DAC current, and which of the two costs more time was not isolated.
