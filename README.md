# reuna-trim

reuna-trim is a second-order switched-capacitor sigma-delta modulator for the general-purpose ADC of a microcontroller, on IHP SG13G2. It converts a 20 kHz band at a 5.12 MHz clock (OSR 128) with a single-bit quantizer, and it trims the offset of its first integrator at power-up: while CAL is high the first integrator samples VCM instead of the input, and a 6-bit current DAC steers up to about 24 mV of input-referred offset into the first OTA's first stage. The DAC's unit current comes from a bias branch that tracks the input pair's gm, so the trim step stays put over process, supply and temperature.

Every analog device is an sg13_lv transistor, a cap_cmim or an rppd. Leaf cells are hand-written xschem schematics in cells/, and the integrators and the modulator above them are hand-written SPICE in spice/.

## Block diagram

```
            CLK   CAL   D                      TRIM5..0
             |     |    |                         |
          +--v-----v----v--+   P1 P2 P1D P2D   +--v------+   ITRIM  +------+
          |     clkgen     |------------------>| trimdac |<---------| bias |
          +----------------+   SIN SCAL        +----+----+          +--+---+
                 | DP DN DPB DNB                    | TRIMP/TRIMN      | IOTA1 IOTA2 ICOMP
                 v                                  v                  v
 VINP/VINN +-----------+  VG1  +------+  Y1  +-----------+  VG2  +------+  Y2  +------+
 --------->| sc1       |------>| ota1 |----->| sc2       |------>| ota2 |----->| comp |--> D
 VCM       | Cs1 2.5 pF|<------|      |      | Cs2, Cd2  |<------|      |      |      |
 VREFP/N ->| Cf1 7.5 pF|  Cf1  +------+      | Cf2 1.5 pF|  Cf2  +------+      +------+
           +-----------+                     +-----------+
```

The loop is a Boser-Wooley loop with two delaying integrators, input and DAC weights of 1/3 and 1/3 in the first and 1/6 and 1/9 in the second. Switches near 0.6 V in the signal path are bootstrapped (bootsw), switches at 0.35 V are single NMOS devices and at 0.85 V single PMOS devices. The CMFB switches near 0.6 V are long-channel transmission gates.

## Results

RESULTS_TABLE

## Running it

Two commands do all set-up on a fresh machine with the IHP SG13G2 kit, ngspice, xschem and `signoff`:

| what | command |
|---|---|
| the transistor modulator converting a -6 dBFS sine at typical | `make sine` |
| the tests: pytest, then every sign-off configuration whole | `make check` |

`make` alone writes the netlists: xschem's plain netlist of each cell in build/lvs/ and the simulated one, with the estimated wire loads of cells/NAME.wire, in build/sim/.

## Sign-off

The project needs the `signoff` command installed on the machine. It runs the benches of signoff/reuna_trim.toml at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where a row asks for it, and holds every figure to the specification's limits in signoff/reuna_trim.limits.toml, an unchanged copy of the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row, cell and planted fault of the specification that is not met or not built yet, with its reason. CI prints that list on every run.

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells, their wire-load tables, the bootsw symbol |
| spice/ | sc1, sc2 (integrator capacitors and switches) and sdm (the modulator) |
| benches/ | ngspice testbenches, one deck per bench |
| reuna/ | bitstream measurements (ones count, SNDR), Python with numpy |
| tests/ | pytest tests of the measurements; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, design notes, simulation time |
