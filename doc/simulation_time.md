# Simulation time of the transistor modulator

The plan gives the transistor modulator a budget of 0.4 s of CPU per clock, so that the 4096-clock sine record of sdm_sine fits a 30-minute CI run. The first complete circuit misses that budget by an order of magnitude, so the sine record does not fit CI and conversion_sine stays on the pending list.

## Where the time goes

The figures below come from the sdm_dc deck as signoff writes it at tt (schematic netlists with wire loads), copied out of its run folder, cut to 6 clocks after the 1.5 us supply ramp, with `.option acct` and `rusage` added. ngspice 45 ran it on one thread while other simulations shared the machine, so the seconds are rough and the iteration counts are the better measure.

| run | change against the one above | MOSFETs | time points (rejected) | Newton iterations | CPU |
|---|---|---|---|---|---|
| A | reltol 1e-4, gear, `.tran 1n` (maximum step 1 ns), six bootstrapped switches in sc2 | 351 | not recorded | not recorded | 126 s for 10 clocks, analysis run twice |
| B | transmission gates in sc2, maximum step 20 ns | 291 | 3612 (984) | 13532 | 53 s |
| C | trap integration | 291 | 2599 (711) | 10499 | 40 s |
| D | gear, trtol 20 | 291 | 2439 (662) | 10180 | 39 s |
| E | reltol 1e-3, trtol 10, chgtol 1e-15 | 291 | 2268 (654) | 8875 | 29 s |
| F | as E, with the clock generator replaced by ideal pulse sources (for measurement only) | 223 | 1658 (295) | 5687 | 18 s |

Matrix load, which is device evaluation, took 46 of the 52 s of run B, about 3.4 ms per iteration or 12 us per PSP103 evaluation through OSDI. Factoring and solving took under 4 s. Of the accepted time points, about three quarters fall in the first 5 ns after each clock edge, where the clock generator's cascaded edges, the comparator's regeneration and the bootstrapped switches move one after another. Run F shows that an ideal clock would still leave about 2.5 s per clock.

Looser tolerances are not free. Over 40 clocks at +0.25 V (sdm_dc cut to 40 clocks at tt, with y1 and y2 saved), a maximum step of 20 ns instead of 1 ns moved y1 at the end of phase 2 by at most 0.04 mV and gave the same 40 bits, while reltol 1e-3 with the settings of run E gave other bits from clock 16 on and a y1 up to 0.39 V away. The decks therefore keep reltol 1e-4 with gear. The 20 ns maximum step was dropped again, because with it runs stopped with "timestep too small" right at a clock edge (sdm_cal at code 0 at tt after 98 clocks, sdm_dc at ss_cold after 16), and ngspice ties its smallest step to the maximum step. With the 1 ns maximum step those 40 clocks took 100055 Newton iterations, about 2500 a clock, or 7 to 8 s of CPU a clock on this machine. At that rate the 4160 clocks of sdm_sine need about 7 hours, and CI has 2 hours in all. The 280-clock decks (sdm_dc, and sdm_cal at each trim code) take about 40 minutes each, and signoff runs them in parallel.

## What was tried

1. Simulator settings (runs C to E). Looser tolerances cut iterations by about a third, but reltol 1e-3 changes the bitstream (above). reltol 1e-3 alone also stopped with "timestep too small" at the reference node after 3.4 us, as the kit notes warn. A 20 ns maximum step saved about 13 % of the iterations but made runs stop at clock edges, so it was not kept.
2. Fewer devices. The six second-integrator switches near 0.6 V became long-channel transmission gates, 60 devices fewer (run B against A). It saves about a sixth of the evaluation time.
3. The clock generator's share (run F). Replacing it with ideal sources, which the product cannot do, bounds what a leaner clock generator could give at about 40 %.

None of these reaches 0.4 s per clock. Device evaluation of about 290 PSP103 transistors, and the tens of sequential edges in each clock, set a floor of a few seconds per clock on this machine.
