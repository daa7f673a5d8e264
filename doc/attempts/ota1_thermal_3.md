# ota1 thermal noise, attempt 3: wide pair with Cc raised for the margin

## Change

As attempt 2, with a larger compensation capacitor to win the margin back (build/ota1_attempts/ota_t2b.spice):

| device | before | attempt |
|---|---|---|
| MIP, MIN | w=100u l=1.5u ng=20 | w=200u l=1.5u ng=40 |
| CCP, CCN (Cc) | 30.5 x 30.5 um, 1.40 pF | 36.1 x 36.1 um, 1.95 pF |

## Figures

Run as in attempt 2 (plain ngspice with the corner header of `signoff sim`, AC estimate for the margin). The settling runs kept the trim reference of attempt 1, so the end codes see about 20 % less DAC current than a matched reference would give.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1_thermal (nV/rtHz, at most 12) | 10.26 | 8.65 | 11.17 |
| ota1_flicker (uV, at most 4.5) | 5.64 | 5.07 | 6.02 |
| phase margin, AC estimate (deg) | 72.8 | 77.7 | 66.6 |
| ota1_settle (ns, at most 80) | not run | 84.0 | 52.6 |
| ota1_gain | not run | not run | not run |

## Outcome

Not kept. The noise row and the margin estimate are met at every corner, but settling at ss_cold misses by 4 ns (84.0 ns at code 0, 76.8 ns at code 32). In attempts 2 and 3, settling at ss_cold is the row that the larger pair breaks. The row stays pending with its best figure on the kept circuit (13.21 nV/rtHz at ff_hot, attempt 1). The next step is a larger pair with more first-stage current, for which power leaves room (0.55 of 1.2 mW at tt), but that changes every bias branch of ota1 and was not simulated.
