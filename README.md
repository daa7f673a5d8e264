# reuna-trim

reuna-trim is a second-order switched-capacitor sigma-delta modulator for the general-purpose ADC of a microcontroller, on IHP SG13G2. It converts a 20 kHz band at a 5.12 MHz clock (OSR 128) with a single-bit quantizer, and it trims the offset of its first integrator at power-up: while CAL is high the first integrator samples VCM instead of the input, and a 6-bit current DAC steers up to about 24 mV of input-referred offset into the first OTA's first stage. The DAC's unit current comes from a bias branch that tracks the input pair's gm, so the trim step stays put over process, supply and temperature.

Every analog device is an sg13_lv transistor, a cap_cmim or an rppd. Leaf cells are hand-written xschem schematics in cells/, and the integrators and the modulator above them are hand-written SPICE in spice/.

## Block diagram

```
   CLK  CAL                              TRIM5..0
    |    |                                  |
 +--v----v--+  P1 P2 P1D P2D P1DB P2DB  +----v----+  ITRIM   +------+
 |  clkgen  |--------------+            | trimdac |<---------| bias |--> IOTA1 IOTA2 ICOMP
 +--^-------+  SIN SCAL    |            +----+----+          +------+
    |          DP DN DPB DNB             TRIMP | TRIMN
    |                      v                   v
    |   VINP/VINN  +-------------+     +------+      +-------------+     +------+      +------+
    |   VCM ------>| sc1         |<--->| ota1 |--y1->| sc2         |<--->| ota2 |--y2->| comp |--+--> D
    |   VREFP/N -->| Cs1, Cf1    |     +------+      | Cs2,Cd2,Cf2 |     +------+      +------+  |
    |              +-------------+                   +-------------+                           |
    +------------------------------------------------------------------------------------------+
```

The loop is a Boser-Wooley loop with two delaying integrators, input and DAC weights of 1/3 and 1/3 in the first and 1/6 and 1/9 in the second. The first integrator's input and CAL switches are bootstrapped (bootsw). The second integrator's switches near 0.6 V and the CMFB switches near 0.6 V are long-channel transmission gates, which conduct at ss and -40 C because the threshold falls with channel length in this kit. Switches at 0.35 V are single NMOS devices and at 0.85 V single PMOS devices. Cs1 = 2.5 pF and Cf1 = 7.5 pF, Cs2 = 0.25 pF, Cd2 = 0.167 pF and Cf2 = 1.5 pF, all cap_cmim.

The calibration logic (rtl/cal_ctrl.sv) runs from CLK and an active-low reset. After reset it raises CAL, waits 64 clocks, then runs six successive-approximation steps on TRIM5..TRIM0 and one step that keeps the better of the final code and its neighbour. Each step waits 64 clocks after the code changes and counts the ones of D over 4096 clocks, and a count above 2048 clears the bit under trial. CAL falls and the code is held 29184 clocks after reset. The logic is proven on the real-number model of the modulator (model/), and the transistor runs take their trim code from the TRIM pins.

## Results

The figures come from the CI sign-off run of 2026-12-22 (.ci/run in a fresh clone of commit a48b53c with an empty HOME, 37 minutes on 8 cores, no other run on the machine). The CI run of commit d6ee476 the same night gave the same figures in 39 minutes. ota1 is drawn, so every bench and the modulator simulate its extracted layout (Magic, capacitance only, fingers folded back into one instance each). The other blocks are schematics with their estimated wire loads, every block biased from the bias cell. The model's figures come from model/sdm_model.sv with every parameter taken from block runs of the same command at the same corner. Rows marked pending are on signoff/pending.

| row | limit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS in 20 kHz, worst of 1.8, 6.0 and 13.0 kHz (dB) | >= 78 | 80.57 | 80.57 | 80.48 | model, noise estimated | met |
| SNDR, stretch (dB) | >= 84 | 80.57 | 80.57 | 80.48 | model | missed, printed |
| offset after calibration, largest of 40 samples (mV) | <= 1.0 | 0.526 | 0.486 | 0.579 | model, offset and trim steps from the mismatched extracted ota1 | met |
| clocks to a held code | <= 32768 | 29184 | 29184 | 29184 | model with rtl/cal_ctrl.sv | met |
| offset before calibration, 40 samples (mV) | reported | -0.21 to 1.32 | -0.20 to 1.22 | -0.27 to 1.41 | transistors, mismatched extracted ota1 | reported |
| ones in 256 clocks, transistors minus model, at -0.25 / 0 / +0.25 V | +-4 | -1 / -1 / -1 | -1 / +1 / -1 | -1 / 0 / -1 | transistors and model | met |
| ones in 256 clocks at +0.25 V, minus 192 | +-4 | 0 | 0 | 0 | transistors | met |
| worst 128-clock window of a -6 dBFS 20 kHz sine, ones minus the window's ideal count | +-4 | -0.37 | | | transistors | met |
| power at 1.2 V, 27 C (mW) | <= 1.2 | 0.58 | | | transistors | met |
| peak differential swing of y1 / y2 in the tracking record (V) | <= 0.55 / 0.2 | 0.462 / 0.153 | | | transistors | own rows, met |
| ota1 DC gain, CMFB clocked (dB) | >= 66 | 70.7 | 71.9 | 69.0 | extracted | met |
| ota1 phase margin, lower of both phases (deg) | >= 55 | 69.6 | 73.7 | 62.4 | extracted | met |
| ota1 0.4 V step to 0.1 %, worst of codes 0, 32, 63 (ns) | <= 80 | 59.5 | 64.2 | 49.0 | extracted | met, here and in signoff/ota1.toml |
| ota1 CMFB recovery (clocks) | <= 16 | 1 | 0 | 1 | extracted | met |
| ota2 phase margin, lower of both phases (deg) | >= 55 | 91.4 | 91.5 | 91.4 | schematic | met |
| ota2 CMFB recovery (clocks) | <= 16 | 4 | 3 | 5 | schematic | met |
| bias start-up after a 1 us / 100 us ramp (us) | <= 5 | 0 / 0 | 0.18 / 0 | 0 / 0 | schematic | met |
| calibration bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | RTL on the model, Icarus | met |
| calibration logic routed, setup and hold slack | | | | | | pending: the OpenROAD flow is not built |
| SIN pulses with CAL high / SCAL pulses with CAL low | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | schematic | own rows, met |
| clock non-overlap (ns) | >= 1.0 | 1.60 | 1.61 | 1.52 | schematic | own row, met |
| trim range (mV) | >= 20 | 24.1 | 23.3 | 24.5 | extracted ota1 | own row, met |
| trim step, smallest and largest (mV) | 0.65 to 0.86 | 0.761 / 0.775 | 0.734 / 0.752 | 0.774 / 0.784 | extracted ota1 | own rows, met |
| comparator decision at 1 mV (ns) | <= 10 | 0.68 | 1.07 | 0.42 | schematic | own row, met |
| comparator offset, 20 mismatch samples at tt (mV) | +-10 | -3.91 to +3.65 | | | schematic | own row, met |
| bootstrapped switch, largest on-resistance (ohm) | <= 400 | 193 | 246 | 165 | schematic | own row, met |
| transmission gate, largest on-resistance over 0.33 to 0.87 V (kohm) | <= 20 | 11.5 | 17.6 | 8.0 | schematic | own row, met |
| ota1 input-referred thermal noise at 1 MHz, .noise estimate (nV/rtHz) | <= 12 | 12.1 | 10.3 | 13.2 | extracted | own row, pending after three attempts |
| ota1 input-referred flicker noise in 20 kHz, .noise estimate (uV) | <= 4.5 | 8.1 | 7.3 | 8.7 | extracted | own row, pending after three attempts |

The model's largest stable input lies at -0.5 dBFS at every corner: the level sweep keeps its SNDR within 20 dB of the peak with y2 unclipped up to there (model_sndr). ota1's layout is 118.0 um by 156.3 um, 18433 um2 (`signoff run signoff/ota1.toml`, which also signs off its DRC, LVS and extracted settling at all three corners, SIGNOFF PASS in the same CI run).

CI took 37 minutes on this machine (8 cores, AMD EPYC; 39 minutes in the run of d6ee476), whose CPU a clock is 2.99 s on sdm_dc at tt (`make speed`, CPU a clock of the work tree over 40 clocks). Earlier CI runs on slower machines took 82 to 103 minutes with sdm_dc and sdm_cal in CI. The time of every bench is in doc/simulation_time.md.

Figures from runs outside CI, each recorded in doc/ with the command that made it:

| what | result | record |
|---|---|---|
| transistor sine record, 4096 clocks at tt (`make sine`) | not finished: a run at commit 485b1d4 passed 1024 of the 4096 recorded clocks without a stop and was cut off by the end of the working session | doc/sine_record.md |
| each block's shortest bench at the crossings (`make crossings`) | every row met | doc/crossings.md |
| first-integrator offset before trim, 40 mismatch samples a corner (`make offset`) | largest 1.46 mV, sigma 0.36 to 0.43 mV, against a trim range of 23 mV or more | doc/mismatch.md |
| residual offset at -40 C and 85 C after calibration at 27 C, 4 samples (`make drift`) | at most 0.32 and 0.40 mV, within 0.051 mV of the 27 C residual | doc/mismatch.md |
| sdm_dc at ff_hot (`make convert CORNER=ff_hot`, 24 clocks of warm-up then) | 192 ones, 0 counts of error, 0.790 mW | doc/simulation_time.md |
| sdm_dc at tt against commit b6031db, side by side (`make speed`) | 2.99 s of CPU a clock here, 1.02 of b6031db's in the same run, 1.00 of its Newton iterations | doc/simulation_time.md |

## Running it

Two commands do all set-up on a fresh machine with the IHP SG13G2 kit, ngspice, xschem, Magic, KLayout, Icarus Verilog and `signoff`:

| what | command |
|---|---|
| the tests: pytest, the ota1 layout and its extraction, then every sign-off configuration whole | `make check` |
| the transistor modulator converting +0.25 V at typical (about 15 minutes here) | `make convert` |

`make check` is what CI runs, and .ci/run adds the printing of the pending list. `make` alone writes the netlists: xschem's plain netlist of each cell in build/lvs/ and the simulated one, with the estimated wire loads of cells/NAME.wire, in build/sim/. `make extracted` draws ota1 (build/layout/ota1.gds), extracts it and folds the fingers into build/extracted/ota1_folded.spice, and `make layout-png` renders doc/ota1_layout.png.

Runs too long for CI are make targets that record their results in doc/:

| target | what | time |
|---|---|---|
| `make sine` | the 4096-clock transistor sine record at tt in 16 restartable segments, SNDR, spectrum, commit and CPU time (doc/sine_record.md) | about 3.5 hours here |
| `make sine-split` | 64 clocks run whole and as two segments, to show that a restart keeps the bits | about 10 minutes |
| `make crossings` | each block's shortest bench at ss_cold and three crossings (signoff/long/crossings.toml) | about 40 minutes |
| `make offset` | 40 mismatch samples of the first integrator's offset at each corner (signoff/long/offset.toml) | about 20 minutes a corner on one core |
| `make drift` | residual offset at -40 C and 85 C of 4 parts calibrated at 27 C, on the model (signoff/long/drift.toml) | about 7 minutes on two cores |
| `make convert CORNER=ss_cold`, `make convert BENCH=sdm_cal` | sdm_dc at another corner, or the whole modulator with CAL high at codes 0 and 63 (signoff/long/convert.toml) | about 15 minutes a run |
| `make speed` | sdm_dc at tt for 40 clocks against commit b6031db, side by side | about 10 minutes |
| `make flow` | the calibration logic through the kit's OpenROAD flow, route violations and slack at the slow and fast corners (also the bench cal_flow in CI) | about 2.5 minutes |
| `make power` | supply power of each block in the whole modulator (signoff/long/power.toml) | about 5 minutes |
| `make area` | estimated area of each block from its schematic, set against the drawn ota1 | seconds |
| `make plots` | the runs at tt behind the datasheet's plots, then the plots | about 30 minutes |

## Sign-off

The project needs the `signoff` command installed on the machine. It runs the benches of signoff/reuna_trim.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row asks for it, and holds every figure to the specification's limits in signoff/reuna_trim.limits.toml, an unchanged copy of the locked limits. signoff/ota1.toml signs off the drawn ota1 alone (DRC, LVS, extraction and its settling row, from the locked signoff/ota1.limits.toml). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row, cell and planted fault of the specification that is not met or not built yet, with its reason. CI prints that list on every run.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, their wire-load tables, the bootsw symbol |
| layout/ | the Magic script that draws ota1, and the EXTBlock step for its resistors |
| spice/ | sc1, sc2 (integrator capacitors and switches) and sdm (the modulator) |
| benches/ | ngspice testbenches, one deck per bench, and the SystemVerilog benches of the calibration logic |
| model/ | the real-number SystemVerilog model of the modulator and its parameter list |
| rtl/ | the calibration logic in SystemVerilog |
| flow/ | the OpenROAD flow settings, constraints and timing script of the calibration logic |
| reuna/ | bitstream measurements (ones count, tracking windows, SNDR), the model's block runs and spectra, the calibration bench runner, the agreement, offset, power and flow commands and the segmented sine record, Python with numpy and scipy |
| scripts/ | wire loads, finger folding, the long runs, the speed run, the layout picture, the Newton trace of a stopped run, the area estimate, the datasheet's plots and row table |
| tests/ | pytest tests of the measurements, the model, the calibration runner, the finger folding and the Newton trace reader; tests/cases/ holds their inputs, tests/faults/ the planted faults and the copies run once outside CI |
| signoff/ | sign-off configurations (the modulator, and ota1 drawn), locked limits, pending list; signoff/long/ holds the configurations of the runs outside CI |
| doc/ | datasheet and its plots, design review, design notes, simulation time, crossings, mismatch, sine record, noise attempts |
