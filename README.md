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

Every row of the specification and of the project at every corner, with its limit, figure, margin, source and run, is in the datasheet (doc/datasheet.md), together with the pins, operating conditions, area and power by block, plots and the rows that are not met. The datasheet's table is written by scripts/datasheet_table.py from the CI sign-off run of commit 8377460 (2026-12-22, .ci/run in a fresh clone with an empty HOME). ota1, ota2 and comp are drawn, so their benches and the modulator simulate their extracted layouts. The other analog blocks are schematics with estimated wire loads. The model's figures come from model/sdm_model.sv with every parameter taken from block runs at the same corner.

| what | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, worst of three tones (dB, at least 78) | 80.57 | 80.57 | 80.48 | model | met, stretch row of 84 missed |
| offset after calibration, largest of 40 samples (mV, at most 1.0) | 0.526 | 0.486 | 0.579 | model, mismatched extracted ota1 | met |
| power (mW, at most 1.2) | 0.579 | | | transistors | met |
| transistors minus model, ones in 256 clocks at -0.25, 0 and +0.25 V (at most 4) | -1 | -1 | -1 | transistors and model | met |
| calibration logic routed, violations and worst setup / hold slack (ns) | 0, 151.8 / 0.096 | | | OpenROAD flow, slow and fast corners | met |
| decimation filter: stop band from 20.48 kHz (dB, at least 85), ripple to 20 kHz (dB, at most 0.05), SNDR of the words minus the bits (dB, at least -0.3) | 87.1, 6.02, -0.30 | | | RTL coefficients, model | stop band met, ripple and SNDR loss pending |
| decimation filter routed, violations and worst setup / hold slack (ns) | 0, 149.8 / 0.0079 | | | OpenROAD flow, slow and fast corners | read again after CI; the CI run failed on the reader |
| comp decision time (ns, at most 10) and ota2 phase margin (deg, at least 55), each in its own configuration | 1.03, 90.3 | 1.71, 90.4 | 0.64, 90.1 | extracted | met |
| ota1 thermal and flicker noise, .noise estimates | 12.1 nV/rtHz, 8.1 uV | 10.3, 7.3 | 13.2, 8.7 | extracted | out of reach, pending after three attempts |

In the CI run of commit 8377460 (.ci/run on a fresh clone, 86 minutes on this machine, 8 cores, AMD EPYC, 3.73 s of CPU a clock in `make speed` that day) signoff/reuna_trim.toml ended SIGNOFF OPEN with every failure on signoff/pending, signoff/ota1.toml, signoff/ota2.toml and signoff/comp.toml ended SIGNOFF PASS, and every planted fault was caught. signoff/decim.toml ended SIGNOFF FAIL, because the flow reader refused the filter's cell area of 1.09 mm2 as out of range. The reader is corrected, and the same flow results read again give the figures above, but CI has not been run again. The time of every bench is in doc/simulation_time.md.

Figures from runs outside CI, each recorded in doc/ with the command that made it:

| what | result | record |
|---|---|---|
| transistor sine record, 4096 clocks at tt (`make sine`) | 82.99 dB in 20 kHz at -6 dBFS, 4.24 h of CPU in 16 segments (3.67 s a clock), 2026-12-22 | doc/sine_record.md |
| restart of the sine record, 64 clocks whole and in two segments (`make sine-split`) | the same 64 bits, y1 within 1.4 uV after the seam | doc/sine_record.md |
| sdm_dc at ss_cold and ff_hot (`make convert CORNER=...`, 8 + 256 clocks) | 192 ones at both, 0 counts of error, 0.462 and 0.791 mW | doc/datasheet.md |
| each block's shortest bench at the crossings (`make crossings`) | every row met | doc/crossings.md |
| first-integrator offset before trim, 40 mismatch samples a corner (`make offset`) | largest 1.46 mV, sigma 0.36 to 0.43 mV, against a trim range of 23 mV or more | doc/mismatch.md |
| residual offset at -40 C and 85 C after calibration at 27 C, 4 samples (`make drift`) | at most 0.32 and 0.40 mV, within 0.051 mV of the 27 C residual | doc/mismatch.md |
| sdm_dc at tt against commit b6031db, side by side (`make speed`) | 3.47 s of CPU a clock here on 2026-12-22 with the sine record beside it (2.99 s the night before on the idle machine), 1.03 of b6031db's CPU in the same run and 1.00 of its Newton iterations | doc/simulation_time.md |

## Running it

Two commands do all set-up on a fresh machine with the IHP SG13G2 kit, ngspice, xschem, Magic, KLayout, Icarus Verilog and `signoff`:

| what | command |
|---|---|
| the tests: pytest, the layouts and their extraction, then every sign-off configuration whole | `make check` |
| the transistor modulator converting +0.25 V at typical (about 15 minutes here) | `make convert` |

`make check` is what CI runs, and .ci/run adds the printing of the pending list. `make` alone writes the netlists: xschem's plain netlist of each cell in build/lvs/ and the simulated one, with the estimated wire loads of cells/NAME.wire, in build/sim/. `make extracted` draws every cell that has a script in layout/ (ota1, ota2 and comp, into build/layout/CELL.gds), extracts it and folds the fingers into build/extracted/CELL_folded.spice, and `make layout-png` renders doc/CELL_layout.png.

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
| `make flow` | the calibration logic and the decimation filter through the kit's OpenROAD flow, route violations and slack at the slow and fast corners (also the benches cal_flow and decim_flow in CI) | about 75 minutes on 8 threads beside CI |
| `make power` | supply power of each block in the whole modulator (signoff/long/power.toml) | about 5 minutes |
| `make area` | area of each block, drawn where it is drawn and estimated from its schematic elsewhere, with the estimate set against the drawn ota1 | seconds |
| `make plots` | the runs at tt behind the datasheet's plots, then the plots | about 30 minutes |

## Sign-off

The project needs the `signoff` command installed on the machine. It runs the benches of signoff/reuna_trim.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row asks for it, and holds every figure to the specification's limits in signoff/reuna_trim.limits.toml, an unchanged copy of the locked limits. signoff/ota1.toml signs off the drawn ota1 alone (DRC, LVS, extraction and its settling row, from the locked signoff/ota1.limits.toml), and signoff/ota2.toml and signoff/comp.toml do the same for ota2 (phase margin) and comp (decision time, and a planted layout fault). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row, cell and planted fault of the specification that is not met or not built yet, with its reason. CI prints that list on every run.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, their wire-load tables, the bootsw symbol |
| layout/ | the Magic scripts that draw ota1, ota2 and comp, their shared drawing helpers, and the EXTBlock step for their resistors |
| spice/ | sc1, sc2 (integrator capacitors and switches) and sdm (the modulator) |
| benches/ | ngspice testbenches, one deck per bench, and the SystemVerilog benches of the calibration logic and the decimation filter |
| model/ | the real-number SystemVerilog model of the modulator and its parameter list |
| rtl/ | the calibration logic and the decimation filter in SystemVerilog, and the filter's generated coefficients |
| flow/ | the OpenROAD flow settings and constraints of the calibration logic and the decimation filter, and their shared timing script |
| reuna/ | bitstream measurements (ones count, tracking windows, SNDR), the model's block runs and spectra, the calibration bench runner, the decimation filter's integer reference, response and benches, the agreement, offset, power and flow commands and the segmented sine record, Python with numpy and scipy |
| scripts/ | wire loads, finger folding, the decimation filter's coefficient generator, the long runs, the speed run, the layout picture, the Newton trace of a stopped run, the area estimate, the datasheet's plots and row table |
| tests/ | pytest tests of the measurements, the model, the calibration runner, the decimation filter's reference, the finger folding and the Newton trace reader; tests/cases/ holds their inputs, tests/faults/ the planted faults and the copies run once outside CI |
| signoff/ | sign-off configurations (the modulator, and ota1, ota2 and comp drawn), locked limits, pending list; signoff/long/ holds the configurations of the runs outside CI |
| doc/ | datasheet and its plots, design review, design notes, simulation time, crossings, mismatch, sine record, noise attempts |
