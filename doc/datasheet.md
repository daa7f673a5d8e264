# reuna-trim datasheet

reuna-trim is a second-order switched-capacitor sigma-delta modulator for the general-purpose ADC of a microcontroller on IHP SG13G2. It converts a 20 kHz band at a 5.12 MHz clock (OSR 128) into a single-bit stream, with at least 78 dB SNDR at -6 dBFS. At power-up it trims the offset of its first integrator to under 1 mV: its calibration logic shorts the input to common mode, searches a 6-bit trim code bit by bit and then holds it. A decimation filter turns the bit stream into 16-bit words at 40 kS/s.

Every analog device is an sg13_lv transistor, a cap_cmim or an rppd. ota1, ota2 and comp are drawn in Magic, and every figure of these cells and of the whole modulator uses their extracted netlists. The other analog cells are schematics with estimated wire loads. The calibration logic and the decimation filter are placed and routed in the kit's OpenROAD flow.

## Block diagram

```
                          rst_n
                            |
                     +------v-----+  CAL, TRIM5..0
          +--------->|  cal_ctrl  |--------------------+------------------------+
          |          +------------+                    |                        |
   CLK ---+----------------------------------+         |                        |
          |                                  |         |                        |
          |                           +------v------+  |   +---------+  ITRIM  +------+
          |                           |   clkgen    |<-+-->| trimdac |<--------| bias |--> IOTA1 IOTA2 ICOMP
          |                           +------+------+      +----+----+         +------+
          |                P1 P2 P1D P2D SIN SCAL DP DN         | TRIMP, TRIMN
          |                                  |                  v
  VINP, VINN -->+-------------+      +------+       +-------------+      +------+      +------+
  VCM --------->| sc1         |<---->| ota1 |--y1-->| sc2         |<---->| ota2 |--y2->| comp |--+--> D
  VREFP/N ----->| Cs1, Cf1    |      +------+       | Cs2,Cd2,Cf2 |      +------+      +------+  |
                +-------------+                     +-------------+                            |
          ^                                                                                    |
          +-----------------------------------------------------------------------------------+
```

The loop is a Boser-Wooley loop with two delaying integrators, with input and DAC weights of 1/3 in the first integrator and 1/6 and 1/9 in the second. While CAL is high, the first integrator samples VCM in place of the input. The count of ones over 4096 clocks then gives the sign of the remaining offset. Each trim step moves the first stage's balance by about 0.76 mV of input-referred offset, and the range is about ±24 mV.

## Pins

The modulator (spice/sdm.spice):

| pin | direction | function |
|---|---|---|
| VDDA | supply | analog supply, 1.14 to 1.32 V |
| VDDD | supply | supply of the clock generator, switch drivers and latches, equal to VDDA |
| VSS | supply | ground |
| CLK | input | 5.12 MHz clock, 50 % duty |
| VINP, VINN | input | differential input, common mode 0.6 V, full scale 0.5 V differential peak |
| VREFP, VREFN | input | references, 0.85 V and 0.35 V (±0.5 V differential) |
| VCM | input | common mode, 0.6 V |
| CAL | input | high while the first integrator samples VCM in place of the input |
| TRIM5..TRIM0 | input | trim code, 32 at mid-scale |
| D | output | bit stream, one bit a clock, valid three quarters into the clock |

The calibration logic (rtl/cal_ctrl.sv):

| port | direction | function |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | active-low reset, and a new calibration on release |
| d | input | the modulator's D |
| cal | output | drives CAL, low in reset, high from the first clock after reset release until the code is held |
| trim[5:0] | output | drives TRIM5..TRIM0, 32 during reset |

The decimation filter (rtl/decim.sv):

| port | direction | function |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | asynchronous reset, active low |
| d | input | the modulator's D |
| word[15:0] | output | two's-complement word, held between strobes |
| word_valid | output | high for one clock with each new word, every 128 clocks |

## Operating conditions

| condition | min | typical | max | unit |
|---|---|---|---|---|
| supply VDDA = VDDD | 1.14 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| clock | | 5.12 | | MHz |
| signal band | | 20 | | kHz |
| reference VREFP - VREFN | | 0.5 | | V |
| input, differential peak (full scale 0.5 V) | | | 0.47 | V |
| calibration time from reset release | | 29184 | 32768 | clocks |

The largest input at which the model stays stable is -0.5 dBFS (0.47 V) at every corner. The three sign-off corners are tt (1.2 V, 27 C), ss_cold (ss process, 1.14 V, -40 C, worst-case R and C) and ff_hot (ff process, 1.32 V, 85 C, best-case R and C).

## Performance

Every row of the specification and every row of the project's own is below, at each corner where it runs. A cell gives the worst figure over the samples and inputs of that corner, and the margin to the limit in parentheses, negative where the row is missed. The source says what was simulated:

- model is the real-number SystemVerilog model with every parameter from block runs at the same corner;
- transistors is the whole modulator with the extracted ota1, ota2 and comp and the schematic cells with wire loads;
- extracted is a drawn cell's extracted layout in its bench;
- schematic is a cell's schematic with its wire loads;
- RTL is the logic in Icarus Verilog, RTL on the model is the logic around the model, RTL coefficients is the decimation filter's response computed from the integer coefficients in its RTL, and routed logic is the OpenROAD flow's result timed at the kit's slow and fast corners.

A cell reads n/a where the row runs at tt alone, for the reason its limits give, and "not run" where a mismatch row runs its samples at tt only.

<!-- rows: written by scripts/datasheet_table.py -->
**reuna_trim**

Run: CI run of commit 8377460 (.ci/run on a fresh clone with an empty HOME, 2026-12-22, 8 cores); the decimation filter's flow rows failed there on the flow reader's range check and were read again after CI.

| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| conversion_track | whole transistor modulator, clock generator included, with a -6 dBFS 20 kHz sine: ones in each of two 128-clock windows (the sine's half periods) minus the ideal count for the window's mean input, the window with the largest error | -4 to 4 | counts | -0.37 (+3.63) | n/a | n/a | transistors | met |
| power | supply power of the whole modulator in transient over the tracking record, with bias, trim DAC and clock generator | <= 1.2 | mW | 0.5793 (+0.621) | n/a | n/a | transistors | met |
| agreement | ones in 256 clocks, transistors minus model, at a DC differential input of vdiff volts | -4 to 4 | counts | -1 (+3) | -1 (+3) | -1 (+3) | transistors and model | met |
| conversion_dc | ones in 256 clocks of the whole transistor modulator at +0.25 V differential DC, minus the ideal 192 | -4 to 4 | counts | 0 (+4) | 0 (+4) | 0 (+4) | transistors and model | met |
| ota1_gain | first OTA DC gain, measured in transient with both SC CMFB loops clocked | >= 66 | dB | 70.73 (+4.73) | 71.93 (+5.93) | 68.96 (+2.96) | extracted | met |
| ota1_pm | first OTA phase margin at the integrator load | >= 55 | deg | 69.57 (+14.6) | 73.66 (+18.7) | 62.4 (+7.4) | extracted | met |
| ota1_settle | 0.4 V differential output step in the first integrator, settled to 0.1% | <= 80 | ns | 59.51 (+20.5) | 64.16 (+15.8) | 48.95 (+31.1) | extracted | met |
| sndr | SNDR in 20 kHz at -6 dBFS | >= 78 | dB | 80.8 (+2.8) | 80.98 (+2.98) | 80.47 (+2.47) | model | met |
| sndr_stretch | stretch SNDR in 20 kHz at -6 dBFS | >= 84 | dB | 80.8 (-3.2) | 80.98 (-3.02) | 80.47 (-3.53) | model | stretch, missed |
| offset_after_cal | magnitude of the input-referred offset after power-up calibration | <= 1 | mV | 0.5256 (+0.474) | 0.4858 (+0.514) | 0.5793 (+0.421) | model, offset from extracted ota1 | met |
| cal_clocks | clocks from reset release to a held trim code | <= 32768 | clocks | 29184 (+3580) | 29184 (+3580) | 29184 (+3580) | model, offset from extracted ota1 | met |
| offset_before_cal | input-referred offset before calibration, reported | reported | mV | -0.21 to 1.323 | -0.204 to 1.218 | -0.2655 to 1.407 | model, offset from extracted ota1 | reported |
| ota2_pm | second OTA phase margin at the integrator load | >= 55 | deg | 90.32 (+35.3) | 90.44 (+35.4) | 90.11 (+35.1) | extracted | met |
| ota1_cm | clocks for both first-OTA CMFB loops to return within 5 mV after a 0.1 V common-mode kick | <= 16 | clocks | 1 (+15) | 0 (+16) | 1 (+15) | extracted | met |
| ota2_cm | clocks for the second-OTA CMFB loop to return within 5 mV after a 0.1 V common-mode kick | <= 16 | clocks | 3 (+13) | 2 (+14) | 4 (+12) | extracted | met |
| bias_startup | time from the supply reaching vdd to the reference current settling within 5% of its final value, for supply ramps of ramp_us | <= 5 | us | 0 (+5) | 0.181 (+4.82) | 0 (+5) | schematic | met |
| cal_bench | failed checks of the self-checking calibration bench around the model | <= 0 |  | 0 (+0) | n/a | n/a | RTL on the model | met |
| cal_reset | outputs of the calibration logic that are unknown after reset | <= 0 |  | 0 (+0) | n/a | n/a | RTL | met |
| cal_route | violations after detailed routing of the calibration logic in the kit's OpenROAD flow | <= 0 |  | 0 (+0) | n/a | n/a | routed logic | met |
| cal_setup | worst setup slack of the routed calibration logic at the slow and fast corners, 5% derate | >= 0 | ns | 151.8 (+152) | n/a | n/a | routed logic | met |
| cal_hold | worst hold slack of the routed calibration logic at the slow and fast corners, 5% derate | >= 0 | ns | 0.0957 (+0.0957) | n/a | n/a | routed logic | met |
| y1_swing | peak differential y1 over the two counted windows of the tracking run | <= 0.55 | V | 0.4618 (+0.0882) | n/a | n/a | transistors | met |
| y2_swing | peak differential y2 over the two counted windows of the tracking run | <= 0.2 | V | 0.1434 (+0.0566) | n/a | n/a | transistors | met |
| sin_pulses_cal_high | clocks in which SIN pulses while the latched CAL is high, plus clocks in which it fails to pulse while CAL is low, over 13 clocks of a CAL pattern of three clocks high and three low | <= 0 | clocks | 0 (+0) | 0 (+0) | 0 (+0) | schematic | met |
| scal_pulses_cal_low | clocks in which SCAL pulses while the latched CAL is low, plus clocks in which it fails to pulse while CAL is high, over the same 13 clocks | <= 0 | clocks | 0 (+0) | 0 (+0) | 0 (+0) | schematic | met |
| trim_range | smaller of the offset shifts at trim codes 0 and 63, input-referred, from mid-scale | >= 20 | mV | 24.12 (+4.12) | 23.32 (+3.32) | 24.46 (+4.46) | extracted | met |
| trim_step_low | smallest input-referred trim step over all 63 code steps | >= 0.65 | mV | 0.7613 (+0.111) | 0.7341 (+0.0841) | 0.7736 (+0.124) | extracted | met |
| trim_step_high | largest input-referred trim step over all 63 code steps | <= 0.86 | mV | 0.7746 (+0.0854) | 0.7517 (+0.108) | 0.7836 (+0.0764) | extracted | met |
| comp_decision | strobe edge to a settled bit, 1 mV differential input, both signs | <= 10 | ns | 1.03 (+8.97) | 1.714 (+8.29) | 0.6378 (+9.36) | extracted | met |
| comp_offset | input-referred comparator offset, fixed-seed mismatch | -10 to 10 | mV | -4.385 (+5.62) | not run | not run | extracted | met |
| bootsw_ron | largest on-resistance of the bootstrapped switch over inputs of 0.3 to 0.9 V | <= 400 | ohm | 193.4 (+207) | 245.6 (+154) | 164.7 (+235) | schematic | met |
| tg_ron | largest on-resistance of the long-channel transmission gates of the second integrator and the CMFB over 0.33 to 0.87 V | <= 20 | kohm | 11.5 (+8.5) | 17.64 (+2.36) | 7.965 (+12) | schematic | met |
| clkgen_nonoverlap | smallest gap between the two phases, at the 0.6 V crossings | >= 1 | ns | 1.603 (+0.603) | 1.611 (+0.611) | 1.518 (+0.518) | schematic | met |
| ota1_thermal | input-referred differential thermal noise density at 1 MHz, estimate from .noise | <= 12 | nV/rtHz | 12.15 (-0.145) | 10.3 (+1.7) | 13.21 (-1.21) | extracted | pending |
| ota1_flicker | input-referred differential flicker noise in 20 kHz above the thermal floor, estimate from .noise | <= 4.5 | uV | 8.118 (-3.62) | 7.282 (-2.78) | 8.716 (-4.22) | extracted | pending |

**ota1**

Run: CI run of commit 8377460 (.ci/run on a fresh clone with an empty HOME, 2026-12-22, 8 cores); the decimation filter's flow rows failed there on the flow reader's range check and were read again after CI.

| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| ota1_settle | 0.4 V differential output step in the first integrator, settled to 0.1%, on the extracted layout | <= 80 | ns | 59.51 (+20.5) | 64.16 (+15.8) | 48.95 (+31.1) | extracted | met |

**ota2**

Run: CI run of commit 8377460 (.ci/run on a fresh clone with an empty HOME, 2026-12-22, 8 cores); the decimation filter's flow rows failed there on the flow reader's range check and were read again after CI.

| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| ota2_pm | second OTA phase margin at the integrator load, on the extracted layout | >= 55 | deg | 90.32 (+35.3) | 90.44 (+35.4) | 90.11 (+35.1) | extracted | met |

**comp**

Run: CI run of commit 8377460 (.ci/run on a fresh clone with an empty HOME, 2026-12-22, 8 cores); the decimation filter's flow rows failed there on the flow reader's range check and were read again after CI.

| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| comp_decision | strobe edge to a settled bit, 1 mV differential input, both signs, on the extracted layout | <= 10 | ns | 1.03 (+8.97) | 1.714 (+8.29) | 0.6378 (+9.36) | extracted | met |

**decim**

Run: CI run of commit 8377460 (.ci/run on a fresh clone with an empty HOME, 2026-12-22, 8 cores); the decimation filter's flow rows failed there on the flow reader's range check and were read again after CI.

| row | what | limit | unit | tt | ss_cold | ff_hot | source | state |
|---|---|---|---|---|---|---|---|---|
| decim_route | violations after detailed routing of the decimation filter in the kit's OpenROAD flow | <= 0 |  | not run | n/a | n/a | routed logic | not run |
| decim_setup | worst setup slack of the routed decimation filter at the slow and fast corners, 5% derate | >= 0 | ns | not run | n/a | n/a | routed logic | not run |
| decim_hold | worst hold slack of the routed decimation filter at the slow and fast corners, 5% derate | >= 0 | ns | not run | n/a | n/a | routed logic | not run |
| decim_ripple | peak-to-peak ripple over 0 to 20 kHz of the whole filter, CIC droop and equalizer included, from the RTL's coefficients | <= 0.05 | dB | 6.023 (-5.97) | n/a | n/a | RTL coefficients | pending |
| decim_stop | smallest attenuation against DC from 20.48 kHz to 2.56 MHz, every frequency that folds into the band at 40 kS/s | >= 85 | dB | 87.14 (+2.14) | n/a | n/a | RTL coefficients | met |
| decim_sndr_loss | SNDR of the 16-bit words minus that of the bits, one -6 dBFS model record at 6.0 kHz, Hann window, 20 kHz band | >= -0.3 | dB | -0.3003 (-0.0003) | n/a | n/a | RTL on the model | pending |
| decim_bench | words of the RTL that differ from the integer reference, plus missing and extra strobes, over model, steady, alternating and random bits and a reset mid-record | <= 0 |  | 0 (+0) | n/a | n/a | RTL | met |
| decim_reset | output bits of the decimation filter that are unknown in reset and after it | <= 0 |  | 0 (+0) | n/a | n/a | RTL | met |
<!-- end of rows -->

## Rows not met

| row | limit | best figure | state |
|---|---|---|---|
| ota1_flicker, input-referred flicker noise of ota1 in 20 kHz | <= 4.5 uV | 7.3 uV at ss_cold, 8.7 uV at ff_hot | out of reach, pending after three attempts |
| ota1_thermal, input-referred thermal noise of ota1 at 1 MHz | <= 12 nV/rtHz | 10.3 at ss_cold, 13.2 at ff_hot | out of reach, pending after three attempts |
| sndr_stretch, model SNDR | >= 84 dB | 80.6 dB | stretch row, missed |

The two noise rows of ota1 are out of reach with this first stage at 1.14 V, and each has three recorded attempts (doc/attempts). With ota1's noise as measured, the model gives 80.57 dB at tt against the stretch row's 84 dB (model_sndr in the CI run named under Simulation cost), so the stretch row stays missed while the sndr row is met.

Both noise rows are the project's own rows for ota1. They are .noise estimates of the extracted ota1, and the sndr row, which carries their noise into the model, is met at every corner. Every attempt that met a noise row also pushed ota1's settling at ss_cold to 84 to 91 ns against the 80 ns limit, because the larger input pair and the larger Cc it needs lower the loop crossover (doc/attempts).

## Decimation filter

The filter (rtl/decim.sv) runs from the modulator's clock and gives one word every 128 clocks. A word of 32767 stands for a bit density of one, -32768 for zero, and a -6 dBFS sine has an amplitude of 16384.

| stage | rate out | taps | coefficients |
|---|---|---|---|
| sinc6 CIC by 32 | 160 kS/s | | 31-bit integrators that wrap, which the combs undo |
| droop equaliser | 160 kS/s | 5 | least squares against the CIC's droop up to 19.52 kHz |
| half-band by 2 | 80 kS/s | 23 | equiripple, stop band from 59.52 kHz |
| half-band by 2 | 40 kS/s | 463 | equiripple, pass band to 19.52 kHz, stop band from 20.48 kHz |

The coefficients are integers, fractions of 2^20, generated by scripts/decim_coefficients.py with a DC gain of exactly one. Samples between the stages are 20 bits with full scale at 2^18, and every stage rounds and saturates. Each FIR stage has one multiply-accumulate that works through its symmetric tap pairs, one pair a clock. The strobe rises 257 clocks after the first bit of a word's 128-clock frame, and the group delay is about 15300 clocks (3.0 ms).

Figures from `signoff sim signoff/reuna_trim.toml BENCH` on 2026-12-22 at commit a54976a, each bench once:

| figure | value | source |
|---|---|---|
| ripple, 0 to 19.52 kHz | 0.0018 dB | RTL coefficients |
| ripple, 0 to 20 kHz | 6.02 dB, the half-band's -6.02 dB at 20 kHz | RTL coefficients |
| attenuation from 20.48 kHz to 2.56 MHz | 87.1 dB, least at 30.1 kHz | RTL coefficients |
| SNDR at -6 dBFS and 6.0 kHz, bits and words (1024 words) | 83.35 and 83.05 dB, a loss of 0.30 dB | model with ideal parameters, RTL reference |
| the same with 24-bit words | 83.91 dB | model with ideal parameters, RTL reference |
| words that differ from the integer reference | 0 of 1199 | RTL |

The last half-band is -6.02 dB at 20 kHz, as every half-band is at a quarter of its input rate, so the ripple row over 0 to 20 kHz is not met. The 16-bit word's rounding alone limits a -6 dBFS sine to 92.1 dB, which sets the SNDR loss.

## Area

ota1, ota2 and comp are drawn, and the calibration logic and the decimation filter are routed. The area of every other block is an estimate from its schematic (`make area`, scripts/area_estimate.py): 1.3 times its capacitor area, plus 8 times its device area (w times l), plus 10 um2 a device. These allowances put the estimate of ota1 within 1 % of its drawn area, but they read low for the smaller cells, 0.66 of comp's drawn area and 0.50 of ota2's, and so the undrawn blocks made of many small devices (clkgen, bias, trimdac) are likely larger than their estimates.

| block | devices | capacitors (um2) | area (um2) | source |
|---|---|---|---|---|
| sc1 (Cs1, Cf1, switches) | 68 | 13717 | 18631 | estimate |
| ota1 | 59 | 3454 | 18433 | drawn, 118.0 um by 156.3 um |
| sc2 (Cs2, Cd2, Cf2, switches) | 66 | 2553 | 4282 | estimate |
| ota2 | 34 | 167 | 5141 | drawn, 53.8 um by 95.5 um (estimate 2579) |
| bias | 19 | 0 | 2888 | estimate |
| trimdac | 31 | 0 | 2876 | estimate |
| comp | 31 | 0 | 3139 | drawn, 28.4 um by 110.5 um (estimate 2077) |
| clkgen | 68 | 0 | 818 | estimate |
| modulator | | | about 56200 | |
| cal_ctrl | 626 cells, 58 flip-flops | | 24326 | routed core, 9001 um2 of cells |
| decim | 55168 cells, 8078 flip-flops | | 1090917 of cells | routed, the cell area alone |

The calibration logic's core is placed at 30 % utilisation (CORE_UTILIZATION in its flow settings), so a denser floorplan would hold its 9001 um2 of cells in about half the core. The routed block, with its rings, is 192.3 um square (`make flow`, 2026-12-22).

The decimation filter is 1.09 mm2 of cells, about 14 times the analog IP. Its half-band delay lines hold about 7000 of its flip-flops, and the clock-tree stage adds 11204 hold buffers for their chains at the fast corner. Its routed figures (0 violations, 149.83 ns of setup slack and 0.0079 ns of hold slack at the fast corner) come from the decim_flow run of the CI run of commit 8377460, read again by the corrected flow reader (see Simulation cost).

## Power

Supply power of each block in the whole transistor modulator at tt, with a 0 V differential input, CAL low and code 32 (`make power`, signoff/long/power.toml, 2026-12-22, extracted ota1 and the schematic cells with wire loads). Each block's supply pins were fed through their own 0 V sources, and the power is the mean over 32 clocks after 32 clocks of settling.

| block | VDDA (uW) | VDDD (uW) | total (uW) |
|---|---|---|---|
| ota1 | 456.45 | 0.00 | 456.45 |
| ota2 | 60.06 | 0.00 | 60.06 |
| comp | 25.47 | 0.60 | 26.07 |
| trimdac | 16.24 | 0.00 | 16.24 |
| bias | 13.21 | | 13.21 |
| clkgen, with the drivers of every switch | | 5.89 | 5.89 |
| sc1, the bootstrapped switches | | 0.57 | 0.57 |
| sc2 | | 0.00 | 0.00 |
| total | 571.43 | 7.06 | 578.49 |

The total matches the power row's figure from sdm_track (0.579 mW at tt, a -6 dBFS sine). The charge drawn from VREFP, VREFN and VCM and from the clock source is not included. The whole modulator drew 0.462 mW at ss_cold and 0.791 mW at ff_hot with +0.25 V at its input (the convert runs below). The calibration logic's power was not simulated.

## Plots

Each plot is drawn by a committed script from a run at tt on 2026-12-22. `make plots` makes the runs under build/datasheet and draws them with scripts/datasheet_plots.py, and `make sine` draws the transistor spectrum with scripts/sine_record.py. A caption line on each plot names its command and source.

| plot | run | source |
|---|---|---|
| ![SNDR against input level](model_sndr_level.png) | model_sndr: 80.57 dB at -6 dBFS, 78.03 dB at -10 dBFS, 68.54 dB at -1 dBFS, largest stable input -0.5 dBFS | model |
| ![model spectrum](model_spectrum.png) | model_sndr, -6 dBFS at 6.016 kHz, 65536 clocks, four-term Blackman-Harris window | model |
| ![transistor spectrum](sine_spectrum.png) | `make sine`, -6 dBFS at 6.25 kHz, 4096 clocks, Hann window | transistors |
| ![offset before and after calibration](offset_cal.png) | model_offset, 40 samples: -0.21 to 1.32 mV before, at most 0.526 mV after | model, offset and trim steps from the mismatched extracted ota1 |
| ![trim transfer](trim_transfer.png) | trim_sweep: ±24.12 mV, steps of 0.761 to 0.775 mV | extracted ota1 with the trimdac schematic |
| ![ota1 loop gain](ota1_loop_gain.png) | ota1_ac: crossover 34.5 MHz with 70.7 degrees in the phase-2 network, 48.1 MHz with 69.6 degrees in the phase-1 network | extracted |
| ![ota1 step](ota1_step.png) | ota1_settle: 0.4 V step settled to 0.1 % in 59.5, 56.3 and 54.0 ns at codes 0, 32 and 63 | extracted |
| ![ota1 layout](ota1_layout.png) | `make layout-png` from the layout that `make extracted` draws | drawn |
| ![ota2 layout](ota2_layout.png) | `make layout-png`, ota2 | drawn |
| ![comp layout](comp_layout.png) | `make layout-png`, comp | drawn |

## Whole-circuit runs outside CI

| run | corner | clocks | result | wall time |
|---|---|---|---|---|
| `make convert CORNER=ss_cold` (sdm_dc, +0.25 V), 2026-12-22, commit 6b74b90 | ss_cold | 8 + 256 | 192 ones, 0 counts of error, 0.462 mW | 16.5 min |
| `make convert CORNER=ff_hot` (sdm_dc, +0.25 V), 2026-12-22, commit 6b74b90 | ff_hot | 8 + 256 | 192 ones, 0 counts of error, 0.791 mW | 16.2 min |
| `make sine`, -6 dBFS at 6.25 kHz, 2026-12-22, commit 993efb4 | tt | 64 + 4096 | 82.99 dB in 20 kHz, SNDR of quantization and distortion (devices noiseless in transient) | 4.24 h of CPU, 4.3 h of wall time in 16 restartable segments |

Both convert runs ran two at a time beside other simulations.

## Simulation cost

Every figure of the performance table comes from one CI run, `make check` under .ci/run on a fresh clone with an empty HOME. On this machine (8 cores, AMD EPYC) the run of commit 8377460 took 86 minutes, with the decimation filter's flow on eight threads beside the modulator's runs for 77.6 minutes (doc/simulation_time.md). The table below is of the earlier run of commit 6aff6c6, which took 57 minutes with the transistor sine record holding one core beside it. Those runs took 388 minutes of CPU, one thread each.

| runs | what | longest (min) | CPU (min) |
|---|---|---|---|
| 9 | model_agree, the whole modulator at -0.25, 0 and +0.25 V at each corner, then the model | 20.6 | 180 |
| 1 | sdm_track, the whole modulator with a -6 dBFS 20 kHz sine at tt | 20.1 | 20 |
| 120 | model_offset, 40 mismatched first integrators at each corner, then the model with the logic | 1.3 | 135 |
| 3 | model_sndr, the model's block runs and 65536-clock records | 2.4 | 7 |
| 1 | cal_flow, the calibration logic through OpenROAD | 2.8 | 3 |
| 69 | block benches and logic benches, ota1's own configuration included | 4.3 | 42 |
| 5 | planted faults, each rerunning its row in a copy of the project | 8.5 for all four of the modulator | not counted |

`make speed` on the same machine and day, with the sine record beside it, measured 3.47 s of CPU a clock of the whole modulator at tt (554 accepted time points and 2330 Newton iterations a clock). The whole-modulator runs set the time. Runs too long for CI are make targets whose results are recorded in doc/ (the table above of whole-circuit runs, doc/sine_record.md, doc/mismatch.md, doc/crossings.md). The time of every bench is in doc/simulation_time.md.
