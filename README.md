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

## Results

The figures come from the CI sign-off run of 2026-12-20 (`signoff run signoff/reuna_trim.toml` in a fresh clone), on the schematics with their estimated wire loads, every block biased from the bias cell. Nothing is drawn or extracted yet, and the real-number model does not exist yet, so no figure comes from either. Rows marked pending are on signoff/pending.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| ota1 DC gain, CMFB clocked (dB) | >= 66 | 70.6 | 69.5 | 69.0 | met on the schematic; the specification asks for it extracted |
| ota1 phase margin, lower of both phases (deg) | >= 55 | 71.1 | 77.0 | 63.1 | met on the schematic; extracted pending |
| ota1 0.4 V step to 0.1 %, worst of codes 0, 32, 63 (ns) | <= 80 | 58.9 | 87.2 | 38.5 | pending: misses at ss_cold |
| ota1 CMFB recovery (clocks) | <= 16 | 1 | 1 | 0 | met |
| ota2 phase margin, lower of both phases (deg) | >= 55 | 91.4 | 91.5 | 91.4 | met |
| ota2 CMFB recovery (clocks) | <= 16 | 4 | 3 | 5 | met |
| bias start-up after a 1 us / 100 us ramp (us) | <= 5 | 0 / 0 | 0.09 / 0 | 0 / 0 | met |
| ones in 256 clocks at +0.25 V, minus 192 | +-4 | 0 | 0 | 0 | met |
| power at 1.2 V, 27 C (mW) | <= 1.2 | 0.55 | | | met |
| SNDR at -6 dBFS, transistors (dB) | >= 78 | not measured | | | pending: the record needs about 7 hours of CPU |
| CAL high, code 0: ones minus 128 | -12 to -2 | -6 | -7 | -7 | own row, met |
| CAL high, code 63: ones minus 128 | 2 to 12 | +6 | +7 | +6 | own row, met |
| trim range (mV) | >= 20 | 24.0 | 25.5 | 25.0 | own row, met |
| trim step, smallest and largest (mV) | 0.65 to 0.86 | 0.757 / 0.771 | 0.798 / 0.834 | 0.790 / 0.801 | own rows, met |
| comparator decision at 1 mV (ns) | <= 10 | 0.68 | 1.07 | 0.42 | own row, met |
| comparator offset, 20 mismatch samples at tt (mV) | +-10 | -3.27 to +2.69 | | | own row, met |
| bootstrapped switch, largest on-resistance (ohm) | <= 400 | 193 | 246 | 165 | own row, met in `signoff sim` at all three corners (the CI run refused the row until its reason said that the switch has no VDDA) |
| clock non-overlap (ns) | >= 1.0 | 1.60 | 1.61 | 1.52 | own row, met |
| ota1 input-referred thermal noise at 1 MHz, .noise estimate (nV/rtHz) | <= 12 | 12.4 | 11.9 | 12.8 | own row, pending |
| ota1 input-referred flicker noise in 20 kHz, .noise estimate (uV) | <= 4.5 | 8.1 | 7.1 | 8.9 | own row, pending |
| model rows: SNDR, offset after calibration, calibration clocks, agreement | | | | | pending: the model is not built |
| calibration logic: bench, reset, route, slack | | | | | pending: not built |

At tt the modulator draws 0.45 mA from VDDA and 6 uA from VDDD (sdm_dc). The transistor modulator simulates at 7 to 8 s of CPU per clock, and doc/simulation_time.md records what was measured and tried. The last whole CI run took 67 minutes on 8 cores, most of it in the 280-clock modulator decks, which signoff runs in parallel.

## Running it

Two commands do all set-up on a fresh machine with the IHP SG13G2 kit, ngspice, xschem and `signoff`:

| what | command |
|---|---|
| the transistor modulator converting +0.25 V at typical (about 40 minutes) | `make convert` |
| the tests: pytest, then every sign-off configuration whole | `make check` |

`make check` is what CI runs; .ci/run adds the printing of the pending list. The -6 dBFS sine record of sdm_sine is the specification's transistor-level SNDR run, but at the measured 6 to 8 s of CPU per clock its 4160 clocks take about 7 hours, so it times out in every run for now (doc/simulation_time.md).

`make` alone writes the netlists: xschem's plain netlist of each cell in build/lvs/ and the simulated one, with the estimated wire loads of cells/NAME.wire, in build/sim/.

## Sign-off

The project needs the `signoff` command installed on the machine. It runs the benches of signoff/reuna_trim.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row asks for it, and holds every figure to the specification's limits in signoff/reuna_trim.limits.toml, an unchanged copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row, cell and planted fault of the specification that is not met or not built yet, with its reason. CI prints that list on every run.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, their wire-load tables, the bootsw symbol |
| spice/ | sc1, sc2 (integrator capacitors and switches) and sdm (the modulator) |
| benches/ | ngspice testbenches, one deck per bench |
| reuna/ | bitstream measurements (ones count, SNDR), Python with numpy and scipy |
| tests/ | pytest tests of the measurements; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, design notes, simulation time |
