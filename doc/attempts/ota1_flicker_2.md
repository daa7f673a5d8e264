# ota1 flicker noise, attempt 2: 700 um2 pair with Cc raised

## Change

On a copy of the ota1 netlist (build/ota1_attempts/ota_f6.spice), with the bias of the settling fix:

| device | before | attempt |
|---|---|---|
| MIP, MIN | w=100u l=1.5u ng=20 (150 um2) | w=280u l=2.5u ng=56 (700 um2) |
| CCP, CCN (Cc) | 30.5 x 30.5 um, 1.40 pF | 40.9 x 40.9 um, 2.51 pF |

A step between, 240u / 2.5u (600 um2) with Cc at 35 um, gave 4.22 / 3.78 / 4.52 uV and a margin estimate of 48.2 deg at ff_hot, so both the area and Cc were raised again. gm1 rises by about 20 % (0.537 / 0.581 / 0.544 mS), and the settling run used a trim reference scaled by 1.27 (M11 w=0.48u, M14 w=7.6u, R2 l=163.6u), which gives an operating-point step estimate of 0.77 to 0.81 mV.

## Figures

Noise and settling decks run by plain ngspice with the corner header of `signoff sim`, on the copy. Phase margin from the AC estimate described in attempt 1, not from ota1_ac.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_flicker (uV, at most 4.5) | 3.91 | 3.50 | 4.18 |
| ota1_thermal (nV/rtHz, at most 12) | 10.49 | 8.84 | 11.43 |
| phase margin, AC estimate (deg) | 71.6 | 74.0 | 66.4 |
| ota1_settle (ns, at most 80) | not run | 91.2 | not run |
| ota1_gain | not run | not run | not run |

## Outcome

Not kept. Both noise rows are met at every corner and the margin estimate holds, but the loop crossover in the phase-1 network falls from 47 to 24 MHz at tt (AC estimate), and the step takes 91.2 ns at ss_cold (90.0 / 89.8 / 91.2 ns at codes 0, 32 and 63).
