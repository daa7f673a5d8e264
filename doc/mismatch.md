# First-integrator offset under mismatch

The trim DAC has to cover the offset that the first integrator shows at power-up. We measure that offset with the kit's statistical models in the first integrator as the modulator builds it: ota1 with the bias cell, the trim DAC at code 32 and sc1 (Cs1, Cf1, the bootstrapped CAL switches and the top-plate and reference switches).

## Measurement

The ota1_offset deck ramps the supplies and references from 0 V in 1 us and starts the clock at 1.2 us, so no operating point is needed. CAL is high, so both sampling capacitors take VCM in phase 1. The bit alternates 1, 0, 1, 0, so the reference charge cancels over each pair of clocks and only the offset is integrated. Every clock adds Cs1/Cf1 = 1/3 of the offset to y1, as it adds a third of the input, so the deck reads y1 at the end of phase 1 of clocks 8 and 12 and prints

offset_mv = 3 (y1(12) - y1(8)) / 4

A positive offset_mv moves y1 as a positive VINP - VINN would, and trim codes below 31.5 take it out. Without mismatch the deck reads +0.386 mV at tt, which is the half step that code 32 adds (0.77 mV a step). With +2 mV applied at VINP - VINN through the input switches instead of the CAL switches it reads +2.385 mV. These two checks were run on the schematic ota1 with the first version of the deck, which read clocks 2 and 10 and started the clock at 1.5 us.

That first version gave wrong figures at ss_cold (schematic ota1). There the output common mode takes about eight clocks to settle after power-up (it overshoots to 0.91 V at clock 4), and it moved y1 by up to 12 mV on the way, so four of the 40 samples read 1 to 2 mV too negative (sample 3 read -1.89 mV, and 0.06 mV from clocks 10 to 22). Reading from clock 8 gives 0.063 mV for that sample.

The sc1 switches add little. A second deck with ota1 in a resistive unity loop and no sc1 draws the same mismatch for ota1, the bias and the DAC (sc1 is instantiated last), and over the first 8 samples at tt the two agree within 0.10 mV once the loop's sign is matched (0.055 mV rms, against a sigma of 0.61 mV). That comparison used the schematic ota1 and the first version of the offset deck. The deck keeps sc1 anyway, because it is the circuit that calibration sees.

## Results

40 fixed-seed samples at each corner, from `signoff sim signoff/long/offset.toml ota1_offset --corner CORNER --samples 40 -j 1 --out build/signoff_ota1/off2_CORNER` (2026-12-21). ota1 is the folded extraction of its drawn layout (capacitance only), which the modulator configuration simulates since the layout landed, and the bias cell, trim DAC, sc1 and bootsw are schematics with wire loads. The trim range is trim_sweep's range_mv at the same corner, run before the layout landed, on the schematic ota1.

| corner | mean (mV) | sigma (mV) | least (mV) | greatest (mV) | largest magnitude (mV) | trim range (mV) |
|---|---|---|---|---|---|---|
| tt | 0.450 | 0.394 | -0.189 | 1.361 | 1.361 | 24.2 |
| ss_cold | 0.434 | 0.362 | -0.166 | 1.268 | 1.268 | 23.3 |
| ff_hot | 0.460 | 0.433 | -0.215 | 1.463 | 1.463 | 24.5 |

No sample lies outside the trim range at any corner, and the largest offset uses about a sixth of it. The mean includes the +0.39 mV half step of code 32.

Before the layout landed, the first version of the deck gave mean 0.332 mV, sigma 0.613 mV and -0.871 to +1.608 mV over 40 samples at tt on the schematic ota1 with wire loads. The extracted netlist orders its devices differently, so the same seeds draw other samples. Its lower sigma at tt (0.394 mV) was not looked into.

## Time a sample

The plan's simulation-time table allows 30 s of CPU a sample for the offset runs that the model's offset row will make.

With the first solver settings (Sparse, reltol 1e-4, trtol 7, and ngspice's operating point before the run) one sample took 29.2 s of CPU at tt and 38.8 s at ss_cold (`/usr/bin/time` on the deck with the schematic ota1, samples 1 and 3, library load included; the 40 samples with the extracted ota1 at ss_cold took 22 minutes on one core of the shared machine), so ss_cold ran over the 30 s.

A shorter deck was measured on 2026-12-21 and not adopted. With the extracted ota1 at ss_cold (samples 1 and 2, the run folders of `signoff sim signoff/long/offset.toml ota1_offset --corner ss_cold --samples 2`, copied and changed by hand), reading y1 at clocks 8 and 10 instead of 8 and 12 (the bit pattern cancels over two clocks, so the offset is 3/2 of the drift) and running trtol 15 took 11,767 and 11,451 Newton iterations against 16,613 and 16,210 for the deck (0.71), and moved the offset by -4.2 and -6.4 uV. The same deck cut to a 10 ns run took 8 s of CPU, spent before any clock is simulated, so a sample would still take about 30 s at ss_cold (ngspice's transient time 22.0 s against 29.0 s, with other runs on the machine). A 0.5 us supply ramp in addition saved no iterations and moved one offset by 15 uV.

That fixed cost was mostly the operating point, and a second shorter deck was measured on 2026-12-21 and not adopted either. Every supply starts at 0 V, where ngspice's gmin stepping and source stepping both fail before its transient fallback finds a state: the deck cut to 10 ns took 5.8 s of CPU with the operating point and 1.6 s with `uic`, which starts every node at 0 V, the state of a circuit whose supplies are off. The trial deck added `uic`, KLU, reltol 1e-3 and trtol 3, and kept the clocks and the 4 ns maximum step (a 10 ns step left no time point inside the 8 ns windows that the measures average). Side by side, samples 1 and 2 at each corner of the run folders above, run four at a time from copies of the deck and of the trial deck on a machine with eight simulations running, extracted ota1:

| corner | sample | deck CPU (s) | trial CPU (s) | trial / deck | deck offset (mV) | trial offset (mV) |
|---|---|---|---|---|---|---|
| tt | 1 | 34.8 | 24.2 | 0.70 | -0.18873 | -0.18611 |
| tt | 2 | 32.4 | 22.6 | 0.70 | 0.24074 | 0.24107 |
| ss_cold | 1 | 42.3 | 25.4 | 0.60 | -0.16595 | -0.16648 |
| ss_cold | 2 | 39.9 | 24.7 | 0.62 | 0.25667 | 0.25688 |
| ff_hot | 1 | 35.1 | 21.6 | 0.62 | -0.21472 | -0.21339 |
| ff_hot | 2 | 34.3 | 22.4 | 0.65 | 0.22470 | 0.22513 |

CPU is user and system time from `/usr/bin/time`, library load included, and the offsets moved by 2.6 uV at most. But over 40 samples (`signoff sim signoff/long/offset.toml ota1_offset --samples 40 -j 4` with the trial deck in place) two of the 40 runs at tt stopped with "timestep too small" (samples 14 and 26, at 2.275 and 1.884 us, each 0.4 to 0.5 ns into the 1 ns fall of SCAL, where the bootstrapped CAL switches turn off), and all 40 at ss_cold ran. We then ran samples 14 and 26 at tt with one change at a time:

| settings | sample 14 | sample 26 |
|---|---|---|
| trial: KLU, reltol 1e-3, trtol 3, uic | stopped at 2.275 us | stopped at 1.884 us |
| Sparse, reltol 1e-3, trtol 3, uic | ran, 0.53126 mV | ran, -0.13494 mV |
| KLU, reltol 1e-4, trtol 7, uic | ran, 0.53037 mV | stopped at 3.056 us |
| KLU, reltol 1e-3, trtol 3, operating point | ran, 0.53066 mV | ran, -0.13217 mV |
| KLU, reltol 1e-4, trtol 7, operating point | ran, 0.53027 mV | ran, -0.13112 mV |
| KLU, reltol 1e-4, trtol 15, uic | ran, 0.53072 mV | ran, -0.13082 mV |

So a stop follows no one setting: it depends on where the time points fall, as the modulator's stops do (Simulation time of the transistor modulator, "Cause of the stops"), and one setting at the deck's own tolerances (KLU with uic) stopped too, again 0.4 ns into a fall of SCAL. The deck keeps its settings, under which the 120 samples of the results above all ran. A sample at ss_cold stays at about 39 s of CPU, over the 30 s that the plan allows, and signoff/pending keeps offset_deck_time.

## Calibration on the model (model_offset)

model_offset holds the offset row of the specification. For each sample one transient of benches/ota1_trim.sp runs the mismatched first integrator with the clock generator making its phases, CAL high and +0.25 V at the input through 100 ohm, so a SIN that ignored CAL would show at once. The trim code is moved through the TRIM pins: code 32 for clocks 8 to 10, then 33, 34, 36, 40, 48 and 31 for two clocks each. The drift of y1 at code 32 gives the offset, and the change of drift at each code gives the input-referred weight of each trim bit, the MSB from the 32 to 31 carry. reuna/offset.py then runs rtl/cal_ctrl.sv against the model in Icarus with that offset and those six weights (every other model parameter ideal), and prints the offset before calibration (at code 32), the residual offset at the held code and the clocks to a held code.

40 fixed-seed samples at each corner, from `signoff sim signoff/reuna_trim.toml model_offset --corner CORNER -j 4` (2026-12-21, commit 302c1d9, ota1 extracted, the other blocks schematics with wire loads):

| corner | before, mean (mV) | before, sigma (mV) | before, range (mV) | after, largest (mV) | after, mean (mV) | held codes | bit-0 weight (mV) | 31 to 32 carry (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.432 | 0.390 | -0.210 to 1.323 | 0.526 | 0.183 | 30 to 32 | 0.726 to 0.824 | 0.622 to 0.982 |
| ss_cold | 0.411 | 0.360 | -0.204 to 1.218 | 0.486 | 0.179 | 30 to 32 | 0.703 to 0.804 | 0.553 to 0.948 |
| ff_hot | 0.425 | 0.427 | -0.266 to 1.407 | 0.579 | 0.196 | 30 to 32 | 0.728 to 0.824 | 0.680 to 1.004 |

Every sample calibrates in 29184 clocks against the 32768 allowed, and the largest residual is 0.58 mV against the 1.0 mV limit. The residual is set by the carry at 31 to 32, which every offset here straddles. Under mismatch that step reaches 1.0 mV, about 0.23 mV more than the bit-0 step, against the 0.09 mV at 3 sigma that the plan's budget assumed for it. Half of it, with the count error on top, gives the largest residuals. ota1_trim places bias, loads, DAC and OTA in the offset deck's order, so a seed draws the same mismatch in both. Samples 1 and 2 at tt read -0.204 and +0.216 mV here against -0.189 and +0.241 mV in the offset deck, which reads other clocks with a fixed code, and the sigma at tt is 0.390 against 0.394 mV.

Each sample took 50 to 53 s of CPU (the Icarus run included) and 1.0 to 1.4 minutes of wall time, four at a time beside up to seven modulator runs. The plan allows a minute a sample on the slower machine.

## Residual offset over temperature

`make drift` calibrates each sample at typical and 27 C as model_offset does, then runs the same transient at -40 C and at 85 C with the same mismatch and reads the residual at the held code (signoff/long/drift.toml, 4 samples at tt, 2026-12-21, 10 minutes of CPU, model with offset and trim weights from the extracted ota1 and the schematic trim DAC):

| sample | before (mV) | held code | after, 27 C (mV) | -40 C (mV) | 85 C (mV) |
|---|---|---|---|---|---|
| 1 | -0.204 | 32 | 0.204 | 0.189 | 0.224 |
| 2 | 0.216 | 32 | 0.216 | 0.230 | 0.197 |
| 3 | 0.365 | 31 | 0.372 | 0.321 | 0.403 |
| 4 | 0.354 | 31 | 0.268 | 0.225 | 0.301 |

The residual moves by 0.051 mV at most over temperature, because the trim step follows the pair's gm. Only 4 samples were run, so this shows the drift of typical parts, not its tail.
