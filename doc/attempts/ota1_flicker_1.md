# ota1 flicker noise, attempt 1: input pair twice as long

## Change

The pair carries 94 % of the noise power at 1 kHz (the loads 4 %, their degeneration 1 %), so the attempts grow the pair's gate area. Here the area was doubled through the length alone, on a copy of the ota1 netlist (build/ota1_attempts/ota_f1.spice), with the bias of the settling fix and no other change:

| device | before | attempt |
|---|---|---|
| MIP, MIN | w=100u l=1.5u ng=20 (150 um2) | w=100u l=3u ng=20 (300 um2) |

## Figures

ota1_noise deck run by plain ngspice with the header that `signoff sim` writes for each corner, on the copy. The phase margin is an AC loop-gain estimate with ideal CMFB level shifts (lower of the phase-1 and phase-2 networks), not the ota1_ac bench. On the unchanged circuit that estimate reads 68.2 / 71.5 / 62.3 deg where ota1_ac reads 70.9 / 74.2 / 64.2 deg.

| row | tt | ss_cold | ff_hot | unchanged circuit |
|---|---|---|---|---|
| ota1_flicker (uV, at most 4.5) | 6.29 | 5.58 | 6.83 | 8.12 / 7.28 / 8.72 |
| ota1_thermal (nV/rtHz, at most 12) | 14.28 | 12.10 | 15.57 | 12.15 / 10.30 / 13.21 |
| phase margin, AC estimate (deg) | 56.4 | 61.5 | 50.3 | 68.2 / 71.5 / 62.3 |
| ota1_settle, ota1_gain | not run | not run | not run | |

## Outcome

Not kept. Flicker falls by the expected square root of two and stays 40 to 50 % over the row. The longer pair runs at twice the inversion level, so gm1 falls and the thermal row gets worse at every corner, and the margin estimate falls under 55 degrees at ff_hot. Area has to come from width as well.
