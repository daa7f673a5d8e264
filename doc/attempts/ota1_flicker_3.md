# ota1 flicker noise, attempt 3: 700 um2 pair with 1.4 times the bias current

## Change

Attempt 2 met both noise rows but settled in 91.2 ns at ss_cold, so this attempt keeps its ota1 copy (build/ota1_attempts/ota_f6.spice) and raises every ota1 bias branch through IOTA1, on a copy of the bias netlist (build/ota1_attempts/bias_f7.spice):

| device | before | attempt |
|---|---|---|
| MIP, MIN | w=100u l=1.5u ng=20 (150 um2) | w=280u l=2.5u ng=56 (700 um2) |
| CCP, CCN (Cc) | 30.5 x 30.5 um, 1.40 pF | 40.9 x 40.9 um, 2.51 pF |
| bias M8, PTAT share of IOTA1 | w=3.7u ng=2 | w=5.18u ng=3 |
| bias M16, CTAT share of IOTA1 | w=16u ng=4 | w=22.4u ng=6 |
| bias R3 | l=77.5u | l=55.4u |
| bias M11, M14, R2 (trim reference) | w=0.38u, w=6u, l=207u | w=0.48u, w=7.6u, l=163.6u |

IOTA1 becomes about 15.5 / 14.2 / 18.2 uA at tt / ss_cold / ff_hot, which adds about 150 uA to ota1 at tt (0.18 mW, inside the power row's room). The trim reference was not scaled for the last 15 % of gm1, so the operating-point step estimate is 0.66 to 0.71 mV.

## Figures

Noise and settling decks run by plain ngspice with the corner header of `signoff sim`, on the copies. Phase margin from the AC loop-gain estimate described in attempt 1, not from ota1_ac.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_flicker (uV, at most 4.5) | 4.35 | 3.73 | 5.10 |
| ota1_thermal (nV/rtHz, at most 12) | 10.52 | 8.62 | 12.06 |
| phase margin, AC estimate (deg) | 65.2 | 68.0 | 58.6 |
| ota1_settle (ns, at most 80) | not run | 86.4 | not run |
| ota1_gain | not run | not run | not run |

## Outcome

Not kept. The extra current brings settling at trim code 32 to 73.1 ns at ss_cold, but code 0 still takes 86.4 ns, and at ff_hot both noise rows get worse than in attempt 2 (5.10 uV and 12.06 nV/rtHz) while the estimated loop crossover falls from 27 to 20 MHz, which points to a device of the first stage leaving saturation at 18 uA of IOTA1. That was not traced further. The flicker row stays pending with its best figure on the kept circuit (8.72 uV at ff_hot). Of the three attempts, attempt 2 (700 um2 pair, Cc 2.51 pF) is the one that meets the noise rows, and it needs about 11 ns more settling speed at ss_cold.
