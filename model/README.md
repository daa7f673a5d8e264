# Real-number model of the modulator

sdm_model.sv is the Boser-Wooley loop of the modulator written as its difference equations, one update per rising CLK edge, for Icarus Verilog (`iverilog -g2012`). Every parameter comes from block runs of the same command at the same corner, and noise is an estimate from .noise and the capacitors, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Ports

| port | direction | type | function |
|---|---|---|---|
| clk | input | logic | one model update per rising edge |
| vin | input | real | differential input (V) |
| cal | input | logic | high: the first integrator samples VCM and vin is ignored |
| trim | input | logic [5:0] | trim code from the pins |
| d | output | logic | bit, 1 for a positive input |

## One clock

At each rising edge the comparator decides on y2, Cs1 samples the input (0 while cal is high) and Cs2 samples y1, both through their switches. Then both integrators take their phase-2 charge:

- integrator 1 integrates vin + vos + shift(trim) + noise - d Vref through Cs1 into Cf1,
- integrator 2 integrates y1 through Cs2 and -d Vref through Cd2 into Cf2.

Each integrator solves the charge balance with the OTA's DC gain and the parasitic at its virtual ground, so it leaks and its weights fall short of 1/3, 1/6 and 1/9 as the transistor circuit's do. The output then moves toward that target at the OTA's slew rate and settles with its closed-loop time constant over the 90 ns window, and it clips at the OTA's differential output limit. Note that y1 is sampled before its own update, so both integrators delay.

The trim shift is the sum of bit k times trim_wk, minus half the sum of all six weights, so a higher code gives more ones. The comparator decides on y2 + vos_comp.

## Noise (estimate)

Per clock, integrator 1 gets a Gaussian input term of variance 4kT/Cs1 (sampling in both phases, differential) plus en1²/(4 tau1), the OTA's input-referred white density over the noise bandwidth of its closed loop. Flicker noise is the sum of five first-order processes with corners a decade apart from 3.2 Hz, sized so that 10 Hz to 20 kHz holds flicker1. Integrator 2 gets 4kT/Cs2 and 4kT/Cd2. The generator is the model's own xorshift64* with a Box-Muller transform, seeded by `+seed=N`.

## Parameters

The file named by `+params=PATH` holds one `name value` pair a line in SI units. A missing file, a missing or repeated name, an unknown name or a garbled line stops the simulation with $fatal. tests/cases/model_ideal_params.txt is the ideal loop.

| name | unit | source |
|---|---|---|
| vos | V | first OTA input-referred offset, 0 in the nominal runs |
| trim_w0 .. trim_w5 | V | input-referred weight of each trim bit, benches/model_ota1.sp |
| vos_comp | V | comparator offset, 0 (its effect is shaped by both integrators) |
| vref | V | 0.5, the differential reference |
| a1, a2 | V/V | DC gain, model_ota1.sp and model_ota2.sp |
| sr1, sr2 | V/s | differential slew rate, from the 20 % and 60 % points of a step |
| tau1, tau2 | s | settling time constant, from the decay of the step's error envelope |
| swing1, swing2 | V | differential output limit under overdrive |
| t_window | s | integration window, 90 ns |
| cs1, cf1, cp1, cs2, cd2, cf2, cp2 | F | sc1 and sc2 sizes and the decks' virtual-ground parasitics, scaled by the cap_cmim value that model_ota1.sp measures |
| ron1, ron2 | ohm | bootsw_tb and tg_tb on-resistance |
| temp_k | K | corner temperature |
| en1 | V/rtHz | ota1 thermal density at 1 MHz, ota1_noise.sp |
| flicker1 | V | ota1 flicker noise in 10 Hz to 20 kHz, ota1_noise.sp |

## Block runs

`reuna.model.block_params(folder)` runs five decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, two at a time, and fails on any ngspice error, failed measure or missing figure. The command needs the cells bias, trimdac, ota1, ota2 and bootsw.

| deck | what it gives |
|---|---|
| benches/model_ota1.sp | ota1 with bias and trim DAC in Cs1, Cf1 and its load, both CMFB loops clocked: trim bit weights from codes 0, 1, 2, 4, 8, 16 and 32, DC gain, a 0.4 V step, overdrive to both limits, and the cap_cmim scale, 12.4 us in all |
| benches/model_ota2.sp | ota2 in Cs2 + Cd2 and Cf2: DC gain, a 0.2 V step and both limits |
| benches/ota1_noise.sp | ota1 thermal and flicker noise from .noise |
| benches/bootsw_tb.sp, benches/tg_tb.sp | switch on-resistance |

The OTA decks hold their gates at 0.35 V through ideal bench resistors whose time constants equal those of the capacitors beside them, so the network stays flat at every frequency and does not load the output. The trim weights are read at the gates, where the OTA holds minus its offset.

## model_sndr

`python3 -m reuna.model sndr` runs the block runs, writes model_params.txt and runs the model over 65536 clocks at -6 dBFS at bins 23, 77 and 167 (1797, 6016 and 13047 Hz). It prints the worst of the three as sndr_db, the level sweep at the 6016 Hz tone with its peak, and the largest stable input. SNDR is taken in 20 kHz with a four-term Blackman-Harris window (reuna/model_spectrum.py). A level counts as stable when y2 never reaches ota2's output limit and its SNDR stays within 20 dB of the sweep's peak. The search starts at -1 dBFS and goes up in 0.25 dB steps.

Figures from `signoff sim CONFIG model_sndr --corner C` on 2026-12-21, with the machine's 8 cores fully loaded, model with parameters from the block runs (ota1 extracted, the other blocks schematic), noise estimated:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNDR at -6 dBFS, worst of three tones (dB) | 80.57 | 80.57 | 80.48 |
| SNDR at 1797 / 6016 / 13047 Hz (dB) | 82.59 / 80.57 / 81.49 | 81.61 / 80.57 / 81.57 | 81.23 / 80.48 / 80.89 |
| sweep at -80 / -60 / -40 / -20 dBFS (dB) | 6.5 / 28.2 / 47.9 / 68.4 | 7.2 / 28.9 / 48.1 / 68.9 | 6.2 / 27.6 / 47.5 / 68.1 |
| sweep at -10 / -3 / -1 dBFS (dB) | 78.0 / 78.9 / 68.5 | 78.0 / 79.6 / 68.6 | 77.9 / 78.2 / 68.4 |
| largest stable input (dBFS) | -0.5 | -0.5 | -0.5 |
| block runs (s) | 26.2 | 26.0 | 25.7 |
| whole command (s) | 101 | 99 | 94 |

The ideal loop itself gives 68.6 dB at -1 dBFS with the 6016 Hz tone and 82 to 85 dB with tones of 1 to 2 kHz or above 9 kHz, so the dip at -1 dBFS in the sweep belongs to the loop and not to the blocks. Changing the seed moves a single record's SNDR by about 1 dB at -6 dBFS.
