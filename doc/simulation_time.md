# Simulation time of the transistor modulator

The transistor modulator holds about 290 PSP103 transistors, evaluated through OSDI. Almost all of its CPU time is device evaluation, about 3.4 ms for each Newton iteration of the whole circuit, so we compare circuits and settings by their Newton iterations a clock. CPU seconds follow the iterations, but they also depend on how loaded the machine is. The plan's budget is 2 s of CPU a clock on sdm_dc at tt, measured against the previous circuit in the same run.

## Measurement

`make speed` runs scripts/speed.sh. It takes the circuit of commit b6031db from git into build/speed/base, writes the sdm_dc deck at tt for that circuit and for the work tree, each with the header that signoff writes and with its own cells, sources and solver settings, and starts both ngspice runs at the same time. Each run goes through the supply ramp and the work tree's warm-up (24 clocks until the third round, 8 since), then 40 counted clocks, and ngspice's rusage is read at both ends of those 40 clocks. The script also prints how many of the 40 bits differ and the largest difference of y1 at the end of phase 2. A third argument (for example `scripts/speed.sh b6031db 40 20n`) adds a maximum step to the work side's .tran line, so that a deck change can be measured before it is made.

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

`make speed` on 2026-12-21, with the work tree's modulator decks changed to KLU, reltol 1e-3, trtol 3 and a 20 ns maximum step (run 19 below, a change that was not committed), commit 2bfa719, extracted ota1:

| side | CPU (s) | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| b6031db | 9.12 | 547 | 164 | 2354 |
| work tree, run 19's settings | 5.43 | 245 | 95 | 1335 |
| work tree / b6031db | 0.60 | 0.45 | 0.58 | 0.57 |

That is the fastest setting measured, and it is still above the budget of half. It stopped a whole deck (D19 below), so the decks were not changed.

The whole sdm_dc deck at tt (`signoff sim`, 280 clocks after the ramp, ota1's folded extraction, work tree as above) took 2234 s of CPU on the loaded machine, and gave 0 counts of conversion error and 0.577 mW.

## Where the time goes

In b6031db a clock takes 547 accepted and 164 rejected time points and 2354 Newton iterations. About 170 accepted points fall in the 5 ns after each clock edge, where the clock generator, the comparator and the bootstrapped switches switch one after another, and about 190 come from the 1 ns maximum step in between. Listing the nodes that limit the step in each 0.25 ns after an edge (all nodes saved over three clocks, largest third difference) shows the internal gate nodes of the switching transistors, the stack nodes of the NOR gates, the CAL keeper's stack node (the shortest step, 3.5 ps) and the bootstrap nodes.

A profile of sdm_dc at tt (`perf record` on ngspice over the whole run of the supply ramp, the 24-clock warm-up and 8 counted clocks, commit 2bfa719, 2026-12-21) puts 58.5 % of the CPU in the kit's PSP103 library (51.2 % in its evaluation, 5.5 % loading the Jacobian, 1.7 % the right-hand side) and 16.7 % in libm's pow, log and exp, which the same evaluation calls, so about 75 % is device evaluation. ngspice itself (matrix factorisation and solution, and the loading of the other elements) takes 21.5 %, the resistor library 0.6 %. A Newton iteration of the whole circuit costs about 3.5 ms.

A Newton trace over two clocks of the same deck (scripts/newton_trace.c, from 8.14 us) holds 1471 tries of a time point and 4785 iterations. 318 tries took 2 iterations, 582 took 3, 482 took 4 and 89 took 5 to 10, and none ran into the iteration limit. 338 tries (23 %) were followed by a shorter try at an earlier time, so the truncation test rejected them after Newton had converged, and they hold 1362 of the iterations (28 %). The cost is therefore the number of time points, each near the two or three iterations that Newton needs at least, and the rejected points are a quarter of it.

Merging edges in time does not save much, because the step control resolves every switching node on its own. The truncation tolerance is the large lever: it sets how many steps each switching node needs.

## What was tried

Every run below is sdm_dc at tt, 40 clocks after the deck's warm-up, with the tolerances of the decks (reltol 1e-4, gear, itl4 100, vntol 10 uV, abstol 10 pA) and a 1 ns maximum step unless the row says otherwise. Bits and y1 are compared with the row named in the last column, and y1 is the largest difference at the end of phase 2 over the 40 clocks. The machine was fully loaded, so CPU seconds are left out.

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
| 15 | 2bfa719, ota1's folded extraction | none | 556 | 166 | 2343 | | | |
| 16 | as 15 | KLU | 556 | 164 | 2336 | 15 | same | 0.001 |
| 17 | as 15 | KLU, 5 ns step | 442 | 174 | 2138 | 15 | same | 0.007 |
| 18 | as 15 | KLU, 2 ns step | 482 | 170 | 2207 | 15 | same | 0.003 |
| 19 | as 15 | KLU, reltol 1e-3, trtol 3, 20 ns step | 245 | 95 | 1335 | 15 | same | 0.011 |

The new clock generator (run 5) drops the CK buffer and feeds CLK straight into the phase-2 gate, gives P1DI and P2DI a fast pull-down so that P1D, P2D, SIN, DP and DN rise with their phases while their falling edges keep the 1 ns delay, and replaces the clocked CAL keeper with a weak static one. The comparator is strobed by P2DB instead of P1, after the DAC switches have opened, so that its decision falls among the phase-2 edges. Non-overlap stays at 1.60, 1.61 and 1.52 ns at tt, ss_cold and ff_hot.

The y1 difference grows steadily over the run, by about 1 uV a clock at trtol 30, so the truncation error acts like a small offset of the first integrator. itl4, vntol and abstol change the iterations by 1 % at most, so Newton convergence is not where the time goes. A longer maximum step removes most of the points between edges (run 11 against run 8), but the Newton iterations fall by only 16 %, because the long steps need more iterations each.

Runs 15 to 19 ran together on 2026-12-21 (with one more modulator run beside them on the eight cores) and took 10.09, 9.47, 8.75, 8.91 and 5.54 s of CPU a clock. KLU changes only the linear solver, so it gives 0.94 of the CPU with the same time points and iterations, and runs 17 to 19 give 0.87, 0.88 and 0.55. Run 19 is the setting of D7 below with KLU.

At ss_cold, b6031db took 538 accepted and 165 rejected points and 2320 iterations a clock (4 clocks after a 16-clock warm-up), and the circuit of run 6 with trtol 30 and a 20 ns step took 232, 92 and 1315 over 40 clocks.

## What was kept

- The new clock generator and the strobe from P2DB (run 5), 4 % fewer iterations.
- 0.5 pF of routing capacitance on the CLK net in the decks. Without it the net between Rclk and the clock generator holds no charge, because the model puts each gate's charge behind its gate resistance, and sdm_dc at ss_cold with a 20 ns maximum step stopped with "timestep too small" exactly at the rising corner of the CLK source after 16 clocks. With it the same run went on past that edge, and runs 11 and 12 went through 64 clocks. It does not remove every stop at a clock edge: D5 and D13 below stopped at the 104th edge with it in place.

KLU (run 16) gives 0.94 of the CPU with the same bits and y1 within 1 uV, and it was not taken into the decks either. A stop depends on where the time points fall, and a change of solver moves every deck onto a new trajectory, while the decks as they stand have run without a stop in every CI run so far and give the same time points on every run. It is worth taking together with the next change to the circuit, which moves the trajectories anyway. The whole sdm_track deck with KLU at tt ran its 536 clocks and counted the same ones as the CI run (D21).

The solver settings and the 1 ns maximum step stay as they were, so the half of the CPU that the budget asks for is not reached. A looser truncation tolerance made long runs stop with "timestep too small" at the end of the non-overlap gap, where the slow feedback (F1 or F2) falls and the next phase's gate switches. Every stop named vrefp as the node in trouble:

| trtol | circuit | stopped after | where |
|---|---|---|---|
| 20 | work tree with ota1's folded extraction, full sdm_dc through `signoff sim` | 86 clocks | 3.6 ns after a falling clock edge |
| 25 | work tree | 67 clocks | 3.2 ns after a rising clock edge |
| 30 | work tree | 71 clocks | 3.2 ns after a rising clock edge |
| 30 | run 6, bias cell of b6031db | did not stop in 84 clocks | |
| 30 | work tree, 1 ohm in series with each 1 nF bench capacitor | did not stop in 74 clocks | |

## Cause of the stops

The runs below are sdm_dc with the deck's tolerances and ota1's folded extraction, on the circuit of commit bf28cca at tt unless the row says otherwise, written as `make speed` writes its work side (24 clocks of warm-up, the run paused there and resumed) and run on 2026-12-21. ngspice solves these decks with its Sparse solver (the log says so; the decks name no solver).

With `.option trtol=30` and a 20 ns maximum step the run stopped after 30.5 clocks, at 7.46066 us, 3.6 ns after the clock began to fall. We ran it again with scripts/newton_trace.c in place of the kit's PSP103 library. That wrapper passes every call on to the kit's library and, from a given time on, writes the solution vector at the start of every Newton iteration; the run gave the same stop at the same instant. scripts/newton_trace.py prints what was tried after the last accepted point:

1. ngspice tried a step of 0.41 ns. In it F1 falls through the phase-2 gate's threshold, and phase 2, P2D, the reference switch drive DPB and the comparator's strobe all switch within the one step. Newton's iterates moved the comparator's latch nodes DI1 and DI2 by 11 and 16 V in the 11th iteration and the bit inverter's node DB in clkgen by -4.4 kV in the 18th; the current of the VDDD source reached 1e77 A in the 20th, and no later iterate came back before the 100 iterations were spent.
2. ngspice then tries an eighth of the step, and so on. Each try starts from the last iterate of the one before, because the OSDI devices evaluate at that iterate. The second try started from infinities and none came back, until the step fell below ngspice's smallest step.

To repeat a trace, build the wrapper with `make build/newton_trace.osdi`, give the deck `.save all` and a `write` of its raw file, load the wrapper in place of psp103.osdi in the run's .spiceinit, and set TRACE_OSDI to the kit's psp103.osdi, TRACE_FROM to a time shortly before the stop, TRACE_SIZE to ngspice's number of unknowns plus one (1173 for the modulator) and TRACE_OUT to a file. `python3 scripts/newton_trace.py RAW TRACE 1173` then prints the tries.

vrefp is named only as the first node in ngspice's order that failed its convergence test in the last try, the first node that no voltage source fixes: with `rshunt=1e12` the same stop named the node cal. KLU instead of Sparse, gmin at 1e-11, rshunt at 1e12, 10 aF on each trim pin (the only nets without capacitance), and itl4 at 10 in the deck (the trace still shows tries of 100 iterations) all stopped at the same instant with the same iteration count. So the trigger is a step long enough to hold a chain of gates that ends in a latch, and the stop follows because a try that overflowed poisons every shorter try after it.

Two more stops were traced on a variant of clkgen (below) and show the same mechanism by other routes:

- ff_hot, trtol 30, 20 ns: a step of 0.45 ns over the same chain converged in 19 iterations but failed the truncation test. The try of 0.12 ns started from its switched state, and the comparator's nodes swung by 45 V between iterations before they settled. The try of 0.076 ns started from there and overflowed within ten iterations (DB moved by -5 kV).
- tt, trtol 30, 20 ns: the run stopped at the rising clock edge of clock 104 exactly. From the accepted point at the start of the CLK ramp ngspice tried a step of 2 ns, longer than the 1 ns ramp, so at that edge the corner at the end of the ramp was not kept as a breakpoint. The whole phase chain and the comparator switched within the step, and it overflowed within 35 iterations. The trapezoidal run below stopped at the same instant. We take this to be a rounding in the source's period arithmetic at that edge, which we have not shown.

| run | circuit | settings, besides the deck's | corner | clocks | stopped | Newton iterations a clock | bits against the deck's settings | y1 at 40 clocks (mV) |
|---|---|---|---|---|---|---|---|---|
| D0 | bf28cca | none (1 ns maximum step) | tt | 124 | no | 2340 | | |
| D1 | bf28cca | trtol 30, 20 ns | tt | 30.5 | yes | | | |
| D2 | bf28cca | as D1, cshunt 10 aF on every net | tt | 124 | no | 1400 | differ from clock 94 | 0.059 |
| D3 | bf28cca | as D2 | ss_cold | 0 (0.47 us, in the supply ramp) | yes | | | |
| D4 | bf28cca | as D2 | ff_hot | 124 | no | 1425 | | |
| D5 | bf28cca | trtol 30, 20 ns, trapezoidal | tt | 104 | yes, at a clock edge | 1968 | | |
| D6 | bf28cca | trtol 30, 20 ns, maxord 1 | tt | 124 | no | 4592 | | |
| D7 | bf28cca | reltol 1e-3, trtol 3, 20 ns | tt | 124 | no | 1345 | same over 99 clocks | 0.014 |
| D8 | bf28cca | reltol 1e-3, trtol 7, 20 ns | tt | 124 | no | 1011 | differ from clock 1 | |
| D9 | bf28cca | reltol 1e-3, trtol 7, 1 ns | tt | 33 | yes | | | |
| D10 | bf28cca | trtol 30, 20 ns | ss_cold | 124 | no | 1309 | | |
| D11 | bf28cca | reltol 1e-3, trtol 3, 20 ns | ss_cold | 124 | no | 1247 | | |
| D12 | squared delay | none (1 ns maximum step) | tt | 124 | no | 2510 | same over 99 clocks against D0 | 0.005 |
| D13 | squared delay | trtol 30, 20 ns | tt | 104 | yes, at a clock edge | | | |
| D14 | squared delay | trtol 30, 20 ns | ss_cold | 174 | no | | | |
| D15 | squared delay | trtol 30, 20 ns | ff_hot | 33.5 | yes | | | |
| D16 | squared delay | reltol 1e-3, trtol 3, 20 ns | tt | 174 | no | 1399 | same over 99 clocks against D12 | 0.016 |
| D17 | squared delay | reltol 1e-3, trtol 7, 20 ns | tt | 174 | no | 1035 | differ from clock 27 | |
| D18 | 2bfa719 | KLU, reltol 1e-3, trtol 3, 20 ns (run 19) | tt | 64 | no | 1335 | same over 40 clocks against run 15 | 0.011 |
| D19 | 2bfa719 | as D18, the whole sdm_dc deck | ff_hot | 110 | yes, 25 ps into a rising CLK ramp | | | |
| D20 | 2bfa719 | as D18, the whole sdm_track deck | tt | 525 | yes, in the phase after a falling CLK edge | | | |
| D21 | 2bfa719 | KLU alone (run 16), the whole sdm_track deck | tt | 536 | no | | the same ones in both windows (169 and 88) as the CI run of 485b1d4 | |

Iterations a clock are taken over the clocks after the deck's warm-up; b6031db took 2354 in the same way (run 1 above). The bits compare the first 99 counted clocks with D0 (D16 and D17 with D12), and y1 is the largest difference at the end of phase 2 over the first 40 of them. D18 to D21 ran on 2026-12-21 with the decks of the work tree changed and not committed, D19 to D21 through `signoff sim signoff/reuna_trim.toml BENCH --corner CORNER`.

The squared delay is a variant of clkgen that we tried as a cure: the delay's second inverters (F1, F2) at minimum length, so that the slow ramp reaches the phase gates as a sharp edge, and the first ones at L = 3.2 um to keep the non-overlap (1.77, 1.85 and 1.63 ns at tt, ss_cold and ff_hot from clkgen_tb). It did not stop the stops (D13, D15) and took 7 % more iterations at the deck's settings (D12), so it was not kept.

What follows:

- The rate of stops grows with the truncation tolerance and the maximum step. At the deck's settings no stop has been seen in the CI runs (ten modulator runs of 280 to 536 clocks each). At trtol 30 and 20 ns the runs above stopped after 30 to 104 clocks, and the runs that did not stop prove little, because a stop depends on where the time points fall.
- reltol 1e-3 with trtol 3 and a 20 ns step (D7, D11, D16, and with KLU D18) gives the same bits and y1 within 0.016 mV at 0.57 of b6031db's iterations and 0.60 of its CPU, and did not stop in 64 to 174 clocks, but its steps are as long as those of trtol 30, and D9 with a 1 ns step stopped. On the whole decks it stopped sdm_dc at ff_hot after 110 clocks (D19), at the start of a CLK ramp as D5 and D13 did, and sdm_track at tt after 525 of its 536 clocks (D20). Neither stop was traced. So it is not kept.
- A cure would let no step hold the phase chain and the comparator's regeneration, or restart a rejected step from the accepted solution. The first asks for short steps wherever the chain may start, which is what today's tolerance gives; the second is ngspice's behaviour with OSDI devices and not the project's to change. The circuit's levers that remain are fewer devices (every iteration evaluates all of the about 290 PSP devices) and fewer sequential edges, and neither halves the CPU on its own: the edge changes of run 5 gave 4 %.

## The runs of the model rows

CI no longer runs sdm_dc or sdm_cal. The whole modulator runs in CI ten times: model_agree at -0.25, 0 and +0.25 V at each corner (the warm-up and 256 clocks, then the model) and sdm_track at tt (a -6 dBFS 20 kHz sine, the warm-up and two 128-clock windows). Both use 8 clocks of warm-up, which covers the common-mode loops at ss_cold. `make convert` keeps sdm_dc outside CI (signoff/long/convert.toml). The CAL path is held by clkgen_tb's two counting rows at every corner and by model_offset's transient of the first integrator.

sdm_track at tt took 868 s of CPU for its 264 clocks after the supply ramp (3.3 s a clock) and 14.7 minutes of wall time (`signoff sim signoff/reuna_trim.toml sdm_track --corner tt`, 2026-12-21). model_agree took 16.4 minutes a run at ff_hot, three at once beside four offset runs. A model_offset sample took 50 to 53 s of CPU, and model_sndr 2.2 minutes a corner, 32 s of it in its block runs.

The block benches lost what came before their measurement, and what they measure stayed (wall minutes at tt, ss_cold and ff_hot, `signoff sim` one bench at a time, 2026-12-21, beside other runs):

| bench | before, longest in the CI of 485b1d4 (min) | after (min) | figure before, tt / ss_cold / ff_hot | after |
|---|---|---|---|---|
| ota1_ac | 22.9 | 3.4 / 3.8 / 3.5 | 69.43 / 73.5 / 62.3 deg | 69.57 / 73.66 / 62.40 deg |
| ota1_settle | 10.8 | 0.8 / 0.9 / 0.7 | 59.57 / 64.2 / 49.0 ns | 59.51 / 64.16 / 48.95 ns |
| ota1_gain | 8.0 | 1.0 / 0.9 / 0.9 | 70.72 / 71.9 / 69.0 dB | 70.73 / 71.93 / 68.96 dB |
| trim_sweep | 5.9 | 2.0 / 1.3 / 1.6 | 24.1 / 23.3 / 24.5 mV | 24.12 / 23.32 / 24.47 mV |

ota1_ac starts its injected tones after the warm-up at 1.75 us and keeps its 0.25 ns maximum step, because a 0.5 ns step moved the phase by 2 degrees. ota1_gain steps its input once the supplies are up, where an earlier step rang through the power-up.

KLU is not in the modulator decks. The condition for it is a whole record at each corner with the same counts, and only one such record exists (sdm_track at tt, D21 below), so the decks stay on ngspice's Sparse solver. No modulator deck loosens a tolerance, so none prints the count of bits that disagree with the sign of y2 at the strobe.

`make convert CORNER=ff_hot` (sdm_dc with its 24-clock warm-up of then, 2026-12-21) gave 192 ones and 0.790 mW in 14.8 minutes. model_agree writes its own deck, and at ff_hot and +0.25 V its first version stopped with "timestep too small" at 32.66 us. The stop followed the last digit of the input's text, as the design notes tell, and the command now writes its sources as sdm_dc does. A run that still stops is made once more with a 0.5 ns maximum step, and the command prints the count as stops.

`make speed` on the machine of the third round's CI (8 cores, AMD EPYC, 2026-12-22, commit 302c1d9 with the changes of this round, the machine otherwise idle), with both sides now counting from the work tree's 8-clock warm-up:

| side | CPU (s) | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| b6031db | 2.93 | 544 | 161 | 2338 |
| work tree, extracted ota1 | 2.99 | 554 | 163 | 2330 |
| work tree / b6031db | 1.02 | 1.02 | 1.01 | 1.00 |

The iterations a clock are those of the earlier runs, and the CPU a clock is 2.99 s against 7.83 to 9.12 s on the machine of the earlier tables, so this machine is about 2.6 to 3 times as fast a clock. Budgets below are given for the machine that ran them.

The lever on the device count was measured and not taken. Transmission gates in place of the two bootstrapped CAL switches of Cs1 settle in time at ss_cold and remove 18 of the 293 MOSFETs, but `bash scripts/speed.sh 302c1d9 40` gave the same 556 accepted and 166 rejected points and 2343 Newton iterations a clock on both sides, and 0.98 of the CPU. The CAL switches do not switch while CAL is low, and the time points come from the edges.

`make speed` on 2026-12-22 at 16:10 (commit 14fdaef, the same machine, with the decimation filter's flow and the transistor sine record running beside it) gave the work side ota1, ota2 and comp from their folded extractions, and the base side its schematics with wire loads:

| side | CPU (s) | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| b6031db | 3.02 | 544 | 161 | 2338 |
| work tree, extracted ota1, ota2 and comp | 3.73 | 558 | 161 | 2331 |
| work tree / b6031db | 1.24 | 1.03 | 1.00 | 1.00 |

The drawn ota2 and comp cost no Newton iterations and 3 % more time points. Their 652 wiring capacitors and the nodes between them make each iteration about 20 % dearer, so the CPU a clock rose from 1.03 to 1.24 of the base's in the same run.

## Time of every bench in CI

The tables give wall minutes, from each run's deck or command to the end of its log, made by `python3 scripts/bench_times.py build/signoff/reuna_trim build/signoff/ota1` in the clone of each CI run. The whole-modulator runs set CI's time.

The .ci/run on a fresh clone of commit 8377460 (2026-12-22, 86 minutes on 8 cores, AMD EPYC, empty HOME, 3.73 s of CPU a clock in `make speed` that afternoon) was the first with ota2 and comp extracted in the modulator, their own configurations, and the decimation filter's configuration beside the modulator's. The filter's flow ran on eight threads for 77.6 minutes, and the modulator's spec check took 4678 s, because the two shared the cores. Its runs took about 680 minutes of CPU in all. The filter's flow rows failed there, because the flow reader refused a cell area over 10^6 um2 as if it were OpenSTA's unconstrained slack; the reader now checks only the slacks for that. Two earlier CI runs of that evening were stopped, one with the flow on two threads, which would have run past 90 minutes, and one whose flow was killed by mistake. model_offset samples took 51 to 87 s of CPU there (median 60.2 s) with the flow beside them.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| decim | decim_flow | 1 | 77.6 | 77.6 |
| reuna_trim | model_agree | 9 | 40.1 | 299.0 |
| reuna_trim | sdm_track | 1 | 30.2 | 30.2 |
| reuna_trim | ota1_ac | 3 | 7.2 | 20.9 |
| reuna_trim | model_sndr | 3 | 3.5 | 9.9 |
| reuna_trim | cal_flow | 1 | 3.2 | 3.2 |
| reuna_trim | model_offset | 120 | 3.0 | 222.1 |

The .ci/run on a fresh clone of commit 6aff6c6 (2026-12-22, 57 minutes on 8 cores, AMD EPYC, empty HOME) added the calibration logic's flow (cal_flow) and two planted faults, the circuit fault of the model (three model_sndr runs) and the short count window (one cal_tb run). The transistor sine record (`make sine`) ran beside it on one core the whole time, so the whole-modulator runs shared seven cores. The spec check took 2913 s and the planted faults 507 s. The runs took 388 minutes of CPU in all.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| reuna_trim | model_agree | 9 | 20.6 | 180.4 |
| reuna_trim | sdm_track | 1 | 20.1 | 20.1 |
| reuna_trim | ota1_ac | 3 | 4.3 | 12.8 |
| reuna_trim | cal_flow | 1 | 2.8 | 2.8 |
| reuna_trim | model_sndr | 3 | 2.4 | 7.0 |
| ota1 | ota1_settle | 3 | 2.0 | 5.6 |
| reuna_trim | trim_sweep | 3 | 1.8 | 5.1 |
| reuna_trim | ota1_cm | 3 | 1.5 | 4.1 |
| reuna_trim | model_offset | 120 | 1.3 | 135.1 |
| reuna_trim | ota1_gain | 3 | 1.1 | 3.1 |
| reuna_trim | ota1_settle | 3 | 0.9 | 2.5 |
| reuna_trim | ota2_ac | 3 | 0.5 | 1.5 |
| reuna_trim | clkgen_tb | 3 | 0.3 | 0.8 |
| reuna_trim | comp_tb | 23 | 0.3 | 5.3 |
| reuna_trim | ota2_cm | 3 | 0.2 | 0.7 |
| reuna_trim | cal_tb | 1 | 0.2 | 0.2 |
| reuna_trim | bootsw_tb | 3 | 0.2 | 0.5 |
| reuna_trim | bias_start | 6 | 0.0 | 0.2 |
| reuna_trim | cal_reset | 1 | 0.0 | 0.0 |
| reuna_trim | ota1_noise | 3 | 0.0 | 0.0 |
| reuna_trim | tg_tb | 3 | 0.0 | 0.0 |

`make speed` right after that run, with the sine record still beside it, gave 3.47 s of CPU a clock for the work tree and 3.38 s for b6031db (1.03 of its CPU, 1.02 of its accepted points, 1.00 of its Newton iterations), against 2.99 and 2.93 s on the idle machine the night before. 8 of the 40 bits differ between the two sides, from clock 2 on, as they may for two different circuits.

The longest model_agree run took 20.6 minutes against 17.5 in the run of d6ee476, and sdm_track 20.1 against 14.9, because the sine record held one core and the ten long runs made a second wave on seven. Without the record beside it, this CI would take the 37 to 39 minutes of the runs below plus the share of the two new planted faults in the 507 s that all four took, about 45 minutes. cal_flow runs beside the long runs and adds no time. This is an estimate, not a run.

The .ci/run on a fresh clone of commit d6ee476 (2026-12-22, 39 minutes on 8 cores, AMD EPYC, with an empty HOME and no other run on the machine, CPU a clock 2.99 s in `make speed`) gave the table below. The nine model_agree runs and sdm_track start first, because their rows come first in the limits file, and the 120 model_offset samples and the block benches fill the cores around them. The ota1 configuration ran beside the modulator's.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| reuna_trim | model_agree | 9 | 17.5 | 142.9 |
| reuna_trim | sdm_track | 1 | 14.9 | 14.9 |
| reuna_trim | ota1_ac | 3 | 4.0 | 11.7 |
| reuna_trim | model_sndr | 3 | 2.1 | 6.2 |
| reuna_trim | trim_sweep | 3 | 1.4 | 4.0 |
| ota1 | ota1_settle | 3 | 1.3 | 3.6 |
| reuna_trim | ota1_cm | 3 | 1.3 | 3.6 |
| reuna_trim | model_offset | 120 | 1.2 | 117.6 |
| reuna_trim | ota1_gain | 3 | 1.0 | 2.9 |
| reuna_trim | ota1_settle | 3 | 0.8 | 2.2 |
| reuna_trim | ota2_ac | 3 | 0.4 | 1.3 |
| reuna_trim | clkgen_tb | 3 | 0.2 | 0.6 |
| reuna_trim | comp_tb | 23 | 0.2 | 4.3 |
| reuna_trim | ota2_cm | 3 | 0.2 | 0.5 |
| reuna_trim | cal_tb | 1 | 0.2 | 0.2 |
| reuna_trim | bootsw_tb | 3 | 0.1 | 0.4 |
| reuna_trim | bias_start | 6 | 0.0 | 0.1 |
| reuna_trim | cal_reset | 1 | 0.0 | 0.0 |
| reuna_trim | ota1_noise | 3 | 0.0 | 0.0 |
| reuna_trim | tg_tb | 3 | 0.0 | 0.0 |

The modulator's sign-off took 2364 s (39.4 minutes) of it, and the run used 312 minutes of CPU in all. The .ci/run of commit a48b53c, whose model block runs take signoff's ngspice start-up file, took 37 minutes with the same figures, model_agree 15.6 minutes at the longest and sdm_track 15.1. No model_agree run stopped. The CI runs below ran on a machine that took 7.83 to 9.12 s a clock in `make speed`, with sdm_dc and sdm_cal still in CI. On such a machine the runs of this table would take about 2.6 to 3 times as long, about 95 to 115 minutes of CI against the plan's 95 (an estimate scaled by the CPU a clock, not a run), so the plan's budget for the slower machine is not shown met.

The .ci/run on a fresh clone of commit 485b1d4, before the model rows (2026-12-21, 98 minutes on 8 cores with an empty HOME) had two runs outside CI beside it, the sine record and run D20 below. Both ran at the lowest priority, but for its first 10 minutes they still took a full core each, because they had been started in sessions of their own, and the kernel shares the CPU between sessions before it weighs priorities. sdm_track started 11 minutes into the run and took 85 minutes.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| reuna_trim | sdm_track | 1 | 85.3 | 85.3 |
| reuna_trim | sdm_dc | 3 | 50.4 | 148.9 |
| reuna_trim | sdm_cal | 6 | 48.5 | 271.6 |
| reuna_trim | ota1_ac | 3 | 22.9 | 68.2 |
| ota1 | ota1_settle | 3 | 11.1 | 32.3 |
| reuna_trim | ota1_settle | 3 | 10.8 | 30.0 |
| reuna_trim | ota1_gain | 3 | 8.0 | 22.6 |
| reuna_trim | trim_sweep | 3 | 5.9 | 16.9 |
| reuna_trim | ota1_cm | 3 | 3.8 | 10.4 |
| reuna_trim | ota2_ac | 3 | 1.2 | 3.4 |
| reuna_trim | clkgen_tb | 3 | 0.6 | 1.9 |
| reuna_trim | comp_tb | 23 | 0.6 | 12.0 |
| reuna_trim | ota2_cm | 3 | 0.5 | 1.4 |
| reuna_trim | bootsw_tb | 3 | 0.4 | 1.1 |
| reuna_trim | bias_start | 6 | 0.1 | 0.3 |
| reuna_trim | ota1_noise | 3 | 0.0 | 0.1 |
| reuna_trim | tg_tb | 3 | 0.0 | 0.0 |

The .ci/run on a fresh clone of commit 62580cb, before the model rows (2026-12-21, 93 minutes on 8 cores with an empty HOME, no other simulation on the machine) gave the table below. sdm_track started 9 minutes into the run, after the set-up, the layout and its extraction, and its 81 minutes set the end; the ota1 configuration ran beside the modulator's.

| configuration | bench | runs | longest (min) | sum (min) |
|---|---|---|---|---|
| reuna_trim | sdm_track | 1 | 81.2 | 81.2 |
| reuna_trim | sdm_dc | 3 | 44.0 | 130.9 |
| reuna_trim | sdm_cal | 6 | 43.5 | 255.5 |
| reuna_trim | ota1_ac | 3 | 18.9 | 56.2 |
| ota1 | ota1_settle | 3 | 8.3 | 24.4 |
| reuna_trim | ota1_settle | 3 | 8.3 | 23.2 |
| reuna_trim | ota1_gain | 3 | 6.0 | 16.7 |
| reuna_trim | trim_sweep | 3 | 5.3 | 15.5 |
| reuna_trim | ota1_cm | 3 | 3.3 | 8.5 |
| reuna_trim | ota2_ac | 3 | 1.0 | 2.7 |
| reuna_trim | comp_tb | 23 | 0.6 | 10.3 |
| reuna_trim | clkgen_tb | 3 | 0.5 | 1.4 |
| reuna_trim | ota2_cm | 3 | 0.4 | 1.2 |
| reuna_trim | bootsw_tb | 3 | 0.3 | 0.8 |
| reuna_trim | bias_start | 6 | 0.1 | 0.3 |
| reuna_trim | ota1_noise | 3 | 0.0 | 0.1 |
| reuna_trim | tg_tb | 3 | 0.0 | 0.0 |
