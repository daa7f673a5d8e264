Design review
=============

The plan was reviewed before design work by reading and hand calculation, with short runs of the ideal loop equations and no circuit simulation. A second set of cases was raised later by reading the plan and the specification. Each case below held for the plan as it stood. The last column names the bench or row that covers it, or the pending entry that will.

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
     - sdm_sine at 6.25 kHz on transistors; model_sndr (pending) for the worst of three tones.
   * - The first OTA's own thermal noise, 2kT(2/3)(nf)(beta)/Cc, was missing from the budget and took the worst tone to 77.9 dB.
     - serious
     - Cc = 1.4 pF, gm1 = 0.4 mS, nf held at 2 or below.
     - Row ota1_thermal (ota1_noise); model_sndr (pending) takes the figure.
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
     - sdm_sine, with its CPU time recorded in doc/simulation_time.md.
   * - A trim step proportional to temperature shrinks the range to +-18.9 mV at -40 C, and a +20 mV sample stops at code 63 with 1.1 mV left.
     - serious
     - The DAC unit current comes from a bias branch that tracks the input pair's gm.
     - Rows trim_range, trim_step_low and trim_step_high (trim_sweep) at every corner; model_offset (pending).
   * - The same temperature dependence moves a trimmed offset by about 2 mV between -40 C and 85 C after a calibration at 27 C.
     - serious
     - The same gm-tracking step.
     - model_offset drift figures (pending, reported and not locked).
   * - With the full DAC at a third of an 11 uA tail, one side slews on 3.7 uA and the 0.4 V step takes 92 ns at ss_cold.
     - serious
     - A 55 uA tail with the full DAC under a fifth of it, and settling at codes 0, 32 and 63.
     - Row ota1_settle, worst of the three codes.
   * - The calibration residual counted neither the 1.33-count estimation error nor the carry nonlinearity of 2 % units, which left 0.99 mV of a 1.0 mV limit.
     - minor
     - Units matched to 1 %, budget 0.85 mV.
     - model_offset (pending).
   * - The second integrator clipped above -1 dBFS, costing 18 dB at -0.5 dBFS.
     - minor
     - Second integrator scaled by 2/3 so y2 peaks at 0.13 V per side at -1 dBFS.
     - Model run at -1 dBFS for the datasheet (pending).
   * - No transistor run raises CAL or moves the trim code, so crossed trim outputs or wrong CAL gating pass every bench and leave 24 mV on silicon.
     - serious
     - A transistor run of the modulator with CAL high and +0.25 V at the input, at codes 0 and 63. The input must not show, and the count must sit about 6 below 128 at code 0 and about 6 above at code 63.
     - Rows cal_code0 and cal_code63 (sdm_cal) at every corner.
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
     - doc/simulation_time.md; pending entry for conversion_sine.
