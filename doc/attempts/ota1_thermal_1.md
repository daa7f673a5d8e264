# ota1 thermal noise, attempt 1: more pair current from the bias change

## Change

The bias cell gives ota1 a PTAT plus CTAT current (IOTA1 11.1 / 10.1 / 13.0 uA at tt / ss_cold / ff_hot, against 10.3 / 6.3 / 15.7 uA before), which was made to mend the settling at ss_cold. The pair's gm1 moves with it: 0.449 / 0.482 / 0.455 mS against 0.426 / 0.360 / 0.502 mS (operating point of the noise bench). No ota1 device changed.

## Figures

`signoff sim signoff/reuna_trim.toml BENCH --corner C` on the schematic netlists with wire loads, in cells/ as they stand. The figures before the change come from the same command on the previous bias cell for the two noise rows and ss_cold settling, and from the results table of the project's overview (CI run of 2026-12-20) for the others.

| row | tt | ss_cold | ff_hot | before the change (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| ota1_thermal (nV/rtHz, at most 12) | 12.15 | 10.30 | 13.21 | 12.45 / 11.89 / 12.79 |
| ota1_flicker (uV, at most 4.5) | 8.12 | 7.28 | 8.72 | 8.07 / 7.12 / 8.86 |
| ota1_pm (deg, at least 55) | 70.9 | 74.2 | 64.2 | 71.1 / 77.0 / 63.1 |
| ota1_settle (ns, at most 80) | 55.6 | 60.7 | 41.2 | 58.9 / 87.2 / 38.5 |
| ota1_gain (dB, at least 66) | 71.2 | 72.3 | 69.3 | 70.6 / 69.5 / 69.0 |

## Outcome

Kept, because it mends the settling row. The thermal row is still missed at tt and ff_hot. The flatter current takes gm1 down at ff_hot, where the density rises from 12.8 to 13.2 nV/rtHz, and the pair alone gives 73 % of the noise power at 1 MHz there (degeneration resistors 17 %, loads 10 %), so the density at ff_hot falls only as the square root of gm1, and gm1 grows more slowly than the current.
