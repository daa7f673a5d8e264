# Simulation time of the transistor modulator

The transistor modulator holds about 290 PSP103 transistors, evaluated through OSDI. Almost all of its CPU time is device evaluation, about 3.4 ms for each Newton iteration of the whole circuit, so we compare circuits and settings by their Newton iterations a clock. CPU seconds follow the iterations, but they also depend on how loaded the machine is. The plan's budget is 2 s of CPU a clock on sdm_dc at tt, measured against the previous circuit in the same run.

## Measurement

`make speed` runs scripts/speed.sh. It takes the circuit of commit b6031db from git into build/speed/base, writes the sdm_dc deck at tt for that circuit and for the work tree, each with the header that signoff writes and with its own cells, sources and solver settings, and starts both ngspice runs at the same time. Each run goes through the supply ramp and the deck's 24-clock lead-in, then 40 counted clocks, and ngspice's rusage is read at both ends of those 40 clocks. The script also prints how many of the 40 bits differ and the largest difference of y1 at the end of phase 2. A third argument (for example `scripts/speed.sh b6031db 40 20n`) adds a maximum step to the work side's .tran line, so that a deck change can be measured before it is made.

## Side by side

The figures come from `make speed` on 2026-12-21, with both runs sharing the machine with other simulations. Figures are a clock, over the 40 counted clocks. In the first run both sides used the schematic netlists with wire loads, ota1 included.

| side | CPU (s) | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| b6031db | 7.32 | 547 | 164 | 2354 |
| work tree | 7.23 | 552 | 161 | 2315 |
| work tree / b6031db | 0.99 | 1.01 | 0.98 | 0.98 |

Once ota1 was drawn, the script gives the work side ota1's folded extraction (capacitance only, 45 transistors), as the sign-off runs do, and the base side keeps its schematic ota1 with wire loads. The run of 04:38, commit a7912b4:

| side | CPU (s) | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| b6031db | 7.83 | 547 | 164 | 2354 |
| work tree, extracted ota1 | 8.43 | 556 | 166 | 2343 |
| work tree / b6031db | 1.08 | 1.02 | 1.01 | 1.00 |

The folding keeps the device count where it was, so the extracted ota1 costs iterations nothing. Its 463 wiring capacitors add nodes to the matrix. The CPU ratio rose from 0.99 to 1.08 with the same iterations, which points at those nodes or at the load of that moment. The two were not separated.

The work tree held the new bias branch of the first OTA (IOTA1 half PTAT and half CTAT) besides the changes below, so its trajectory differs from the base: 4 of the 40 bits differ from clock 29 on, as they may for a changed circuit. An earlier `make speed` with trtol 20 in the work tree gave 5.68 against 8.11 s, 420 against 547 accepted points and 1764 against 2354 iterations (0.75), but trtol 20 was not kept (below).

The whole sdm_dc deck at tt (`signoff sim`, 280 clocks after the ramp, ota1's folded extraction, work tree as above) took 2234 s of CPU on the loaded machine, and gave 0 counts of conversion error and 0.577 mW.

## Where the time goes

In b6031db a clock takes 547 accepted and 164 rejected time points and 2354 Newton iterations. About 170 accepted points fall in the 5 ns after each clock edge, where the clock generator, the comparator and the bootstrapped switches switch one after another, and about 190 come from the 1 ns maximum step in between. Listing the nodes that limit the step in each 0.25 ns after an edge (all nodes saved over three clocks, largest third difference) shows the internal gate nodes of the switching transistors, the stack nodes of the NOR gates, the CAL keeper's stack node (the shortest step, 3.5 ps) and the bootstrap nodes.

Merging edges in time does not save much, because the step control resolves every switching node on its own. The truncation tolerance is the large lever: it sets how many steps each switching node needs.

## What was tried

Every run below is sdm_dc at tt, 40 clocks after the deck's lead-in, with the tolerances of the decks (reltol 1e-4, gear, itl4 100, vntol 10 uV, abstol 10 pA) and a 1 ns maximum step unless the row says otherwise. Bits and y1 are compared with the row named in the last column, and y1 is the largest difference at the end of phase 2 over the 40 clocks. The machine was fully loaded, so CPU seconds are left out.

| run | circuit | change | accepted | rejected | Newton iterations | against | bits | y1 (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | b6031db | none | 547 | 164 | 2354 | | | |
| 2 | b6031db | trtol 20 | 416 | 104 | 1810 | 1 | same | 0.016 |
| 3 | b6031db | trtol 50 | 329 | 66 | 1454 | 1 | same | 0.085 |
| 4 | b6031db | chgtol 0.1 pC | 325 | 59 | 1420 | 1 | same | 0.123 |
| 5 | new clock generator, strobe from P2DB | none | 530 | 157 | 2256 | 1 | same | 0.045 |
| 6 | as 5, 0.5 pF on CLK | none | 550 | 160 | 2308 | 5 | same | 0.010 |
| 7 | as 6 | trtol 20 | 419 | 102 | 1762 | 6 | same | 0.045 |
| 8 | as 6 | trtol 30 | 381 | 88 | 1635 | 6 | same | 0.081 |
| 9 | as 6 | trtol 30, 5 ns step | 258 | 95 | 1415 | 6 | same | 0.086 |
| 10 | as 6 | trtol 30, 5 ns step, itl4 20 | 258 | 95 | 1415 | 6 | same | 0.086 |
| 11 | as 6 | trtol 30, 20 ns step | 239 | 94 | 1370 | 6 | same | 0.079 |
| 12 | as 6 | trtol 25, 20 ns step | 256 | 100 | 1441 | 6 | same | 0.051 |
| 13 | as 6 | trtol 25, 20 ns step, vntol 30 uV | 255 | 100 | 1436 | 6 | same | 0.053 |
| 14 | as 6 | trtol 25, 20 ns step, abstol 0.1 nA | 256 | 100 | 1426 | 6 | same | 0.039 |

The new clock generator (run 5) drops the CK buffer and feeds CLK straight into the phase-2 gate, gives P1DI and P2DI a fast pull-down so that P1D, P2D, SIN, DP and DN rise with their phases while their falling edges keep the 1 ns delay, and replaces the clocked CAL keeper with a weak static one. The comparator is strobed by P2DB instead of P1, after the DAC switches have opened, so that its decision falls among the phase-2 edges. Non-overlap stays at 1.60, 1.61 and 1.52 ns at tt, ss_cold and ff_hot.

The y1 difference grows steadily over the run, by about 1 uV a clock at trtol 30, so the truncation error acts like a small offset of the first integrator. itl4, vntol and abstol change the iterations by 1 % at most, so Newton convergence is not where the time goes. A longer maximum step removes most of the points between edges (run 11 against run 8), but the Newton iterations fall by only 16 %, because the long steps need more iterations each.

At ss_cold, b6031db took 538 accepted and 165 rejected points and 2320 iterations a clock (4 clocks after a 16-clock lead-in), and the circuit of run 6 with trtol 30 and a 20 ns step took 232, 92 and 1315 over 40 clocks.

## What was kept

- The new clock generator and the strobe from P2DB (run 5), 4 % fewer iterations.
- 0.5 pF of routing capacitance on the CLK net in the decks. Without it the net between Rclk and the clock generator holds no charge, because the model puts each gate's charge behind its gate resistance, and sdm_dc at ss_cold with a 20 ns maximum step stopped with "timestep too small" exactly at the rising corner of the CLK source after 16 clocks. With it the same run went on past that edge, and runs 11 and 12 went through 64 clocks.

The solver settings and the 1 ns maximum step stay as they were, so the half of the CPU that the budget asks for is not reached. A looser truncation tolerance made long runs stop with "timestep too small" at the end of the non-overlap gap, where the slow feedback (F1 or F2) falls and the next phase's gate switches, with trouble reported at vrefp as in every stop we saw:

| trtol | circuit | stopped after | where |
|---|---|---|---|
| 20 | work tree with ota1's folded extraction, full sdm_dc through `signoff sim` | 86 clocks | 3.6 ns after a falling clock edge |
| 25 | work tree | 67 clocks | 3.2 ns after a rising clock edge |
| 30 | work tree | 71 clocks | 3.2 ns after a rising clock edge |
| 30 | run 6, bias cell of b6031db | did not stop in 84 clocks | |
| 30 | work tree, 1 ohm in series with each 1 nF bench capacitor | did not stop in 74 clocks | |

The runs with trtol 25 and 30 stopped at the same instants with the Sparse matrix solver instead of KLU, so the matrix solver is not the cause. Until the stop is understood, a looser tolerance or a longer maximum step risks the 280-clock decks at every corner, and with them CI. Runs 9 to 12 show what they would give once it is: about 40 % fewer iterations than b6031db.

## Time of every bench in CI

The table comes from the .ci/run on a fresh clone of commit a7912b4 (2026-12-21, 103 minutes on 8 cores, with up to four other simulations sharing the machine in its first 35 minutes). It gives wall minutes, from each run's deck to the end of its log, made by `python3 scripts/bench_times.py build/signoff/reuna_trim build/signoff/ota1` in that clone. The modulator decks (ten runs, 506 of the 651 minutes in all) set CI's time. sdm_track alone took 89 of its 110 allowed minutes, and the last two sdm_cal runs could only start once the first sdm_dc runs had freed their cores.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| reuna_trim | sdm_track | 1 | 88.8 | 88.8 |
| reuna_trim | sdm_dc | 3 | 47.6 | 141.8 |
| reuna_trim | sdm_cal | 6 | 46.6 | 275.0 |
| reuna_trim | ota1_ac | 3 | 18.9 | 55.8 |
| reuna_trim | ota1_settle | 3 | 5.8 | 17.2 |
| reuna_trim | trim_sweep | 3 | 5.7 | 16.8 |
| ota1 | ota1_settle | 3 | 4.9 | 14.3 |
| reuna_trim | ota1_gain | 3 | 4.1 | 11.1 |
| reuna_trim | ota1_cm | 3 | 4.0 | 11.6 |
| reuna_trim | ota2_ac | 3 | 1.4 | 3.9 |
| reuna_trim | ota2_cm | 3 | 0.6 | 1.7 |
| reuna_trim | comp_tb | 23 | 0.6 | 11.0 |
| reuna_trim | clkgen_tb | 3 | 0.6 | 1.7 |
| reuna_trim | bootsw_tb | 3 | 0.4 | 0.9 |
| reuna_trim | bias_start | 6 | 0.1 | 0.4 |
| reuna_trim | ota1_noise | 3 | 0.0 | 0.1 |
| reuna_trim | tg_tb | 3 | 0.0 | 0.0 |
