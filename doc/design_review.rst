Design review
=============

The plan was reviewed before design work by reading and hand calculation, with short runs of the ideal loop equations and no circuit simulation. A second set of cases was raised later by reading the plan and the specification. A second round, after the first complete circuit, read the revised plan, the locked limits and the first circuit's decks and notes, and ran no simulation. A third round read the plan as revised to fit the model's runs into CI, the locked limits, the decks and notes, and the part of the sign-off command that orders its runs. It also ran no simulation, and its cases are the last nine rows. Each case below held for the plan as it stood. The last column names the bench or row that covers it, or the pending entry that will.

One change to the plan came out of the first modulator runs. The six second-integrator switches near 0.6 V became long-channel transmission gates instead of bootstrapped switches, and so did the CMFB switches near 0.6 V. That change was reviewed the same way by a reviewer who saw only the requirements, the plan and the change, with short simulations of the switches, the clock edges and the ideal loop. Its cases are the last rows of the table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - One shared second-integrator capacitor for y1 and the DAC gives a path ratio of 1/3 where (1 - z^-1)^2 needs 1/2, and the ideal loop falls to 80.9 dB at 6.5 kHz.
     - serious
     - Separate Cd2 = 2/3 Cs2, weights 1/6 and 1/9, Cf2 = 1.5 pF (second integrator netlist). The SQNR is budgeted as the worst over a tone sweep.
     - model_sndr for the worst of three tones; the transistor sine record at 6.25 kHz (`make sine`, outside CI, doc/sine_record.md).
   * - The first OTA's own thermal noise, 2kT(2/3)(nf)(beta)/Cc, was missing from the budget and took the worst tone to 77.9 dB.
     - serious
     - Cc = 1.4 pF, gm1 = 0.4 mS, nf held at 2 or below.
     - Row ota1_thermal (ota1_noise, pending after three attempts); model_sndr takes the figure.
   * - A two-pole Miller estimate of phase margin missed the Ahuja zero and a complex pole pair that cross unity again at 163 MHz with 37 degrees.
     - serious
     - Compensation buffer gm of at least 3 gm1; margin read at the last unity crossing of the whole loop.
     - Row ota1_pm (ota1_ac) at every corner.
   * - The SC CMFB control nodes have no DC path, so an .ac run of either OTA measures an amplifier with undefined stage currents.
     - serious
     - Loop gain is measured in transient with both CMFB loops clocked, by voltage injection at several frequencies around crossover.
     - ota1_ac and ota2_ac.
   * - The transistor sine record at 1 s of CPU per clock takes 70 minutes, and a shorter record leaves fewer in-band bins than a window's main lobe.
     - serious
     - 0.4 s per clock is a budget of the circuit and its decks. Decks save only D and supply currents. The record stays at 4096 clocks.
     - Superseded by the second round (the record leaves CI). Its CPU time is recorded in doc/sine_record.md.
   * - A trim step proportional to temperature shrinks the range to +-18.9 mV at -40 C, and a +20 mV sample stops at code 63 with 1.1 mV left.
     - serious
     - The DAC unit current comes from a bias branch that tracks the input pair's gm.
     - Rows trim_range, trim_step_low and trim_step_high (trim_sweep) at every corner; model_offset.
   * - The same temperature dependence moves a trimmed offset by about 2 mV between -40 C and 85 C after a calibration at 27 C.
     - serious
     - The same gm-tracking step.
     - model_drift (`make drift`, outside CI, reported and not locked, doc/mismatch.md).
   * - With the full DAC at a third of an 11 uA tail, one side slews on 3.7 uA and the 0.4 V step takes 92 ns at ss_cold.
     - serious
     - A 55 uA tail with the full DAC under a fifth of it, and settling at codes 0, 32 and 63.
     - Row ota1_settle, worst of the three codes.
   * - The calibration residual counted neither the 1.33-count estimation error nor the carry nonlinearity of 2 % units, which left 0.99 mV of a 1.0 mV limit.
     - minor
     - Units matched to 1 %, budget 0.85 mV.
     - model_offset.
   * - The second integrator clipped above -1 dBFS, costing 18 dB at -0.5 dBFS.
     - minor
     - Second integrator scaled by 2/3 so y2 peaks at 0.13 V per side at -1 dBFS.
     - model_sndr's level sweep and overload search, which reach -1 dBFS and above; the datasheet's plot of SNDR against level.
   * - No transistor run raises CAL or moves the trim code, so crossed trim outputs or wrong CAL gating pass every bench and leave 24 mV on silicon.
     - serious
     - A transistor run of the modulator with CAL high and +0.25 V at the input, at codes 0 and 63. The input must not show, and the count must sit about 6 below 128 at code 0 and about 6 above at code 63.
     - First rows cal_code0 and cal_code63 (sdm_cal) at every corner. sdm_cal left CI in the third round. In CI the CAL gating is now held by clkgen_tb's two CAL rows and the trim direction by model_offset's transient of the first integrator (the third round's second case below). The whole modulator with CAL high at codes 0 and 63 runs outside CI (`make convert BENCH=sdm_cal`), and was not run in the third round.
   * - Phase margin is read in phase 2 only, but in phase 1 the feedback factor rises to 0.94 with a lighter load, and a 60 degree margin can fall to about 44 degrees.
     - serious
     - Both OTAs are measured in their phase-1 and phase-2 configurations and the lower margin is reported.
     - ota1_ac and ota2_ac, rows ota1_pm and ota2_pm.
   * - Every row sits in one configuration of kind models, so a drawn ota1 with an LVS mismatch or a low extracted margin would still pass on its schematic.
     - serious
     - The layout step adds a configuration of kind analog for ota1 with its layout and the three OTA rows, which stay pending until they run extracted.
     - Pending entry ota1_layout.
   * - CMFB switches near 0.6 V had no switch type, and at ss, 1.14 V and -40 C a minimum-length NMOS has 0.54 V of drive against a 0.62 V threshold.
     - serious
     - CMFB switches near 0.6 V are long-channel transmission gates (L = 1 um). The threshold falls with channel length in this kit, and in a one-off DC run at ss_cold during design (schematic devices, not kept as a bench) such a gate measured 6.4 kohm at 0.6 V against 17 kohm for a minimum-length one.
     - Rows ota1_cm and ota2_cm at ss_cold, from a supply ramp.
   * - The PMOS halves of the new y1 sampling gates were driven by P1B, which opens about 0.25 ns before the top-plate switch. Above y1 = 0.7 V the NMOS half is nearly off, so Cs2 kept a signal-dependent share of the PMOS charge, a +6 % gain error and +-3.2 mV of nonlinearity from y1 to y2 at ss_cold.
     - minor
     - clkgen brings out P1DB and P2DB, the complements of the delayed phases, and the PMOS halves follow them, so both halves open after the top plates. The reviewer's simulation of this fix gave a gain of 0.9998 and +-0.6 mV.
     - Row clkgen_nonoverlap, whose bench now includes P1DB and P2DB among the phase signals.
   * - Removing six bootstrapped switches saves about 17 % of the devices, while the modulator runs about ten times over its CPU budget.
     - minor
     - Kept for the devices it saves. The CPU budget has its own entry.
     - doc/simulation_time.md.
   * - The CI budget counted 18 of about 210 runs. With the 120 mismatch samples of the offset row, the block runs inside the model benches, about 75 short block runs, the planted faults and the ota1 configuration, one CI run needs at least 250 core-minutes at 2 s a clock.
     - serious
     - The plan budgets from a table of every run. The offset row takes one short transient a sample (30 s of CPU at most), the fault that must move a model figure aims at the SNDR row, and the ota1 configuration is counted.
     - CI's time in the README and the measured time of every bench in doc/simulation_time.md.
   * - The extracted ota1 nearly doubles the simulated devices. Magic extracts one device a finger, about 260 for ota1, which takes the modulator from about 295 devices to 510 and every ota1 bench about 3.3 times longer.
     - serious
     - The speed budget holds with the extracted ota1 in place. The project's own extracted netlist folds each device's fingers back into one instance and keeps every extracted capacitor.
     - The side-by-side speed run with the extracted ota1 (`make speed`) and each bench's measured time.
   * - The transistor sine row could never pass or stand at a release. Its 4160 clocks at 2 s a clock need 139 minutes against the bench's 30 and CI's 120, so it never yields a figure.
     - serious
     - The row is withdrawn from the specification's limits. The main function binds on transistors at tt in conversion_track (a 10 kHz sine, two 256-clock windows, ones against each window's mean input within 4 counts) and at every corner in conversion_dc. The 4096-clock record runs outside CI.
     - Row conversion_track (sdm_track); the record of `make sine` in doc/sine_record.md.
   * - The ota1 layout configuration's one row could not run on the real circuit. ota1_settle instantiates bias and trimdac, which either fail the row as cells without layouts or are undefined, and an ideal bias moves the figure from 87 ns to 61 ns at ss_cold.
     - serious
     - signoff/ota1.toml lists ota1 alone, and the ota1_settle deck includes the bias and trim DAC netlists itself. signoff drops those copies in the modulator's configuration, where both are listed cells.
     - Row ota1_settle in signoff/ota1.toml, on the extracted layout.
   * - The plan put every CMFB gate's PMOS half on P1DB and P2DB while ota1 and ota2 use P1B and P2B. Moving them would add 75 to 150 % to the load of P1DB and P2DB, which the non-overlap bench would not see.
     - minor
     - The plan now says that CMFB PMOS halves follow P1B and P2B, and only the second integrator's gates use the delayed complements. The circuit already did so.
     - Row clkgen_nonoverlap.
   * - No row held the transmission gates' conduction at ss, 1.14 V and -40 C, where the 1 um thresholds lie between 0.32 and 0.62 V (NMOS) and 0.48 and 0.59 V (PMOS) before body effect, against 0.54 V of drive at 0.6 V.
     - minor
     - An own row holds the larger gate's and the CMFB gate's on-resistance over 0.33 to 0.87 V at 20 kohm or less at every corner. 20 kohm with the largest sampled capacitor behind such a gate (0.3 pF) is a 6 ns time constant, 15 of them in the 90 ns phase.
     - Row tg_ron (tg_tb) at every corner, and at the crossings (doc/crossings.md).
   * - The first draft of the CI revision ran the agreement and DC conversion decks on the modulator without clkgen, with the phases written as functions of time and the DAC selects as a function of v(D), so a clock generator fault at ss_cold would pass every row.
     - serious
     - Withdrawn. Every modulator run in CI is the whole circuit, driven from CLK through 50 ohm with 1 ns edges.
     - model_agree and sdm_track, which instantiate sdm with clkgen inside.
   * - Once sdm_cal left CI, no run exercised the CAL pin. If SIN ignored CAL, Cs1 would see about 0.41 of the input during calibration, and a part powered up with 0.1 V at its input would calibrate against about 41 mV.
     - serious
     - clkgen_tb counts SIN pulses while CAL is high and SCAL pulses while CAL is low, each held at 0 at every corner. model_offset's transistor run keeps +0.25 V at the input while CAL is high and moves the trim code, so wrong sc1 gating or crossed trim outputs move offset_after_cal.
     - Rows sin_pulses_cal_high and scal_pulses_cal_low (clkgen_tb) at every corner; offset_after_cal (model_offset); a copy of clkgen whose SIN ignores CAL, run once outside CI (tests/faults/clkgen_sin_ignores_cal.patch).
   * - Smooth bench phases removed the breakpoints that kept long runs from stopping, and one Newton try could hold an edge, the comparator's regeneration and the bit's path to the DAC, the traced trigger of the stops and of a silent latch flip.
     - serious
     - No bench phases in any modulator run. A deck that loosens a solver setting prints the bits that disagree with the sign of y2 at the strobe, held at 0.
     - No modulator deck loosens a tolerance, so no deck prints that figure yet (doc/simulation_time.md).
   * - signoff starts its runs in row order, so with the whole-modulator rows in the middle of the limits file the long runs began about 39 minutes in, and two waves of them plus the fault tail made 114 to 125 minutes on the slower machine.
     - serious
     - The rows that run the whole modulator come first in the locked limits file, and the plan budgets the schedule, not only the sum.
     - CI's recorded time in the README beside the machine's CPU a clock, and the bench times in doc/simulation_time.md.
   * - The per-run figures were below what the slower machine measured. The model's block runs alone took 5.6 to 11 minutes a command, the offset deck 29 to 39 s before any code move, and the block benches 137 to 168 core-minutes.
     - serious
     - One short transient per OTA for the model, the offset and the six bit weights in one transient, no block bench over 5 minutes, a warm-up no longer than the common-mode loops need. Parameter files made once a corner before the run are not used, because benches share no results.
     - The measured time of each bench in doc/simulation_time.md.
   * - The 20 kHz tracking windows give 7.8 mV a count, so a gain error of 10 to 15 % or a 20 mV offset of the whole circuit passes them.
     - minor
     - Kept. conversion_dc and agreement hold the DC count at every corner, and the tracking row still catches a sign error, a stuck loop and an ungated SIN (about 12 counts).
     - Rows conversion_dc and agreement (model_agree).
   * - No transistor row told a first-order loop from a second-order one. With the Cd2 path dead the ideal loop's window errors stay at 1.4 counts while y1 and y2 swing 7 and 75 times their designed peaks.
     - serious
     - sdm_track prints the peak differential swing of y1 and y2, held by own rows against the loop's scaling with margin.
     - Rows y1_swing and y2_swing (sdm_track); a copy with Cd2 disconnected, run once outside CI (tests/faults/sdm_cd2_open.patch).
   * - A failure on the model side of model_agree voids conversion_dc, a transistor row.
     - minor
     - Kept. The command fails loudly, and the model is part of the sign-off.
     - model_agree exits non-zero when the model's block runs or the model fail.
   * - model_agree needs more than the default 30 minutes a run.
     - minor
     - Its bench sets its minutes.
     - The model_agree entry of signoff/reuna_trim.toml.

Decimation filter and drawn cells
---------------------------------

A fourth round reviewed the plan for the decimation filter and for drawing the comparator and the second OTA. The reviewer had no part in that plan and saw only the requirements, the plan and the earlier design's documents, schematics and decks. The cases were worked with short numpy and scipy calculations, and a netgen comparison of the comparator's schematic netlist with altered copies. No project run and no file of the new work was read or run. The fix column gives what was built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A half-band from 80 to 40 kS/s is exactly 0.5 (-6.02 dB) at 20 kHz, whatever its length, so it cannot hold 0.05 dB of ripple to 20 kHz. An FIR that holds both that and 85 dB from 20.48 kHz needs 655 taps and about 13,100 flip-flops of delay line, about 0.64 mm2 and eight times the analog IP.
     - serious
     - The 40 kS/s word rate is kept with a 463-tap half-band, which holds the stop row and 0.0018 dB of ripple to 19.52 kHz. The ripple row over 0 to 20 kHz stays unmet on signoff/pending with its figure. Decimating by 64 to 80 kS/s words, as the review proposed, would change the word rate.
     - Rows decim_ripple and decim_stop (decim_response, from the RTL's coefficients).
   * - A sinc4 CIC by 32 lets 140.0 to 147.1 kHz and 175.4 to 180 kHz fold into the band at 160 kS/s, where no later stage removes them, with only 68.5 dB at 140 kHz.
     - moderate
     - A sinc6 CIC (sinc5 gave 85.2 dB with the same half-bands).
     - Row decim_stop, taken over every frequency from 20.48 kHz to 2.56 MHz that folds into the band.
   * - 16-bit words with full scale at 2^15 give 92.07 dB at -6 dBFS from rounding alone, which costs 0.30 dB at 80.57 dB, so the -0.3 dB row fails for any bitstream better than 80.61 dB.
     - serious
     - None within the 16-bit word. decim_sndr prints the SNDR of 24-bit words beside it, and decim_sndr_loss stays on signoff/pending with its figure.
     - Row decim_sndr_loss (decim_sndr).
   * - A step from -0.944 to +0.944 of full scale, the largest stable input, overshoots to 1.056 to 1.064 of full scale and wraps a 16-bit word that is not saturated.
     - moderate
     - Every stage and the output round and saturate, and the bench steps the model between those inputs.
     - Row decim_bench (decim_tb).
   * - A 65,536-clock model record gives 512 words, of which the filter's fill takes about 337, and the tone is no longer coherent in the rest.
     - moderate
     - decim_sndr runs 32,768 clocks of warm-up before a 131,072-clock record and takes the last 1024 words.
     - Row decim_sndr_loss (decim_sndr).
   * - The 4,096-clock transistor sine record gives 32 words, all inside the filter's fill, so no SNDR comes from it as it stands.
     - minor
     - The record holds five whole periods, so it is looped through the filter, and its figure is given as that of the looped record, beside the bits' own over the same loop.
     - `python3 -m reuna.decim words --periodic` on the record (doc/sine_record.md).
   * - A swap of the latch node names everywhere in the drawing script draws the same circuit under other labels, and netgen matches it, so such a planted fault would not be caught.
     - minor
     - The planted fault wires the gate of XM5 to its own drain, a change of wiring.
     - The comparator configuration's planted layout fault (lvs).
   * - CI used 312 CPU minutes for commit d6ee476, so it fits 90 minutes only on four cores or more, and the extracted comp and ota2 add about 39 devices to about 290 unless their fingers are folded.
     - moderate
     - Fingers are folded for comp and ota2 as for ota1. CI runs on the 8-core machine, and each run's minutes and CPU are recorded.
     - The CI table of doc/simulation_time.md.
