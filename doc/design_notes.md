# Design notes

Failures met while designing, each with its cause and fix. Figures come from schematic runs with wire loads unless a note says otherwise.

## Modulator and integrators

- **Reference pins forward-biased the DAC switch wells at power-up.** The first modulator deck held VREFP at 0.85 V while VDDD ramped from 0, so the PMOS reference switches' wells conducted about 150 uA from VREFP into VDDD, and the initial operating point needed gmin stepping. Fix: the deck ramps the references and VCM with the supplies, as an on-chip reference buffer would.
- **Decks ran their analysis twice.** In batch mode ngspice runs a deck's analyses after its control block, so a `.control` block that calls `run` simulated everything a second time. Fix: every control block that calls `run` ends with `quit`.
- **The modulator simulated at about 12 s of CPU per clock.** The cost is device evaluation (PSP103 through OSDI, about 3 ms per Newton iteration for about 350 MOSFETs), and most time points cluster in the first 5 ns after each clock edge, where the clock generator's cascaded edges sit. See doc/simulation_time.md for the measurements and what was tried.
- **Modulator runs stopped with "timestep too small" right at a clock edge** (sdm_cal at code 0 at tt after 98 clocks, sdm_dc at ss_cold after 16), trouble reported at the reference node. Both runs used a 20 ns maximum step, and ngspice sets its smallest step at 1e-11 of the maximum step, so the 2.5e-20 s step that it needed at the edge was refused. Fix: the decks keep the 1 ns maximum step that tstep gives, with itl4 = 100, vntol = 10 uV and abstol = 10 pA, which over 108 clocks gave the same bits and y2 within 0.03 mV as the defaults.
- **Six bootstrapped switches in the second integrator cost 60 devices for 0.25 pF capacitors.** Threshold falls with channel length in this kit, so a long-channel transmission gate conducts at 0.6 V at ss_cold. Fix: the y1 sample and the VCM connections of Cs2 and Cd2 are transmission gates with L = 1 um. The four Cs1 switches stay bootstrapped.
- **The first transmission gates broke bottom-plate sampling in the second integrator.** Their PMOS halves ran on P1B and P2B, which open about 0.25 ns before the top-plate switches, and above y1 = 0.7 V the NMOS half alone cannot pull back the charge, so y1 reached y2 with about 6 % extra gain and a few mV of nonlinearity (found by the review of the change, simulated at ss_cold). Fix: clkgen brings out P1DB and P2DB, the complements of the delayed phases, for the PMOS halves.

- **signoff refused the bootstrapped switch's row** because bootsw_tb never uses {vdd}: the switch runs from VDDD alone. Fix: the row's reason says that the switch has no VDDA and that each corner sets vddd equal to vdd.
- **A longer maximum step stopped a run at a clock edge.** With a 20 ns maximum step, sdm_dc at ss_cold stopped after 16 clocks with "timestep too small" exactly at the rising corner of the CLK source, trouble reported at vrefp. The CLK net between Rclk and the clock generator held no capacitance at all, because the transistor model puts each gate's charge behind its gate resistance. Fix: the decks put 0.5 pF of routing capacitance on CLK. The same run then went on past that edge, and the reworked clock generator ran 64 clocks at tt and at ss_cold with a 20 ns step. The decks still use the 1 ns maximum step, because of the next note. The later Newton trace (next note) showed that a clock edge can still stop a run with a 20 ns step and the capacitance in place: at the 104th edge ngspice tried a 2 ns step from the start of the CLK ramp and the phase chain overflowed Newton, so the capacitance does not remove that kind of stop. It stays as the net's routing capacitance.
- **A looser truncation tolerance made long runs stop at the end of the non-overlap gap.** sdm_dc at tt on the work tree's circuit stopped with "timestep too small" after 67 clocks with trtol 25, after 71 with trtol 30 and after 86 with trtol 20 (that run with ota1's folded extraction), each time where the slow feedback (F1 or F2) falls and the next phase's gate switches, again with trouble reported at vrefp. trtol 30 went through 84 clocks with the bias cell of commit b6031db, and through 74 clocks with 1 ohm in series with each 1 nF bench capacitor, so the stop depends on the trajectory. Cause, found later with a Newton trace (scripts/newton_trace.c, doc/simulation_time.md): a step of about 0.4 ns held the whole chain from F1 through phase 2 and P2D to the comparator's strobe, Newton's iterates ran the comparator's latch nodes to tens of volts and the bit inverter's node in clkgen to kilovolts until the device currents overflowed, and every shorter try started from that overflowed iterate, because ngspice's OSDI devices evaluate at the last iterate. vrefp is only the first node in ngspice's order that failed its test. An earlier version of this note said the runs stopped at the same instants with Sparse instead of KLU: ngspice runs the decks with Sparse, and with KLU the stop came at the same instant. The decks keep trtol 7 and the 1 ns maximum step.
- **Squaring the non-overlap delay did not cure the stops.** We made the second inverter of each delay (F1, F2) minimum length, so that the slow ramp reaches the phase gates as a sharp edge, with the first inverters at L = 3.2 um to keep the non-overlap (1.77, 1.85 and 1.63 ns). With trtol 30 and a 20 ns step sdm_dc still stopped, after 33.5 clocks at ff_hot and at the 104th clock edge at tt, and at the deck's settings it took 2510 Newton iterations a clock against 2340. Not kept.
- **The fastest solver setting stopped whole decks.** KLU with reltol 1e-3, trtol 3 and a 20 ns maximum step gave 0.60 of b6031db's CPU with the same 40 bits, but sdm_dc at ff_hot stopped after 110 clocks, 25 ps into a rising CLK ramp, as the trtol 30 runs had at the 104th edge, and sdm_track at tt after 525 of its 536 clocks. In the first-integrator offset deck the same tolerances with KLU and `uic` stopped 2 of 40 samples at tt, each while SCAL falls and the bootstrapped CAL switches turn off, and KLU with `uic` at the deck's own tolerances stopped one of the two samples tried again. Fix: none. The decks keep their settings, under which no CI run has stopped (doc/simulation_time.md, doc/mismatch.md).

## ota1

- **A finger wider than about 10 um gave far too little current** (27.5 um in one finger gave 11 uA where 55 uA was expected). Fix: fingers of 5 um or less through ng.
- **The second stage ran at 180 to 240 uA instead of 125 uA.** The SC CMFB sets a level shift, not an integral, so a first-stage load in triode and replicas with other finger widths and no trim current moved the operating point. Fix: the load sits in saturation, and the replicas use matched fingers and count the trim current.
- **The Ahuja inner loop peaked near 450 MHz** in the light phase-1 network with only parasitic capacitance at the first-stage outputs. Fix: the 0.6 pF CMFB sense capacitors there also lower the inner loop's bandwidth.
- **Flicker noise against stability.** A 60 um2 pair gave 13 to 16 uV in 20 kHz, and pairs above about 150 um2 take the margin under 55 degrees with Cc = 1.4 pF. The first cut keeps 150 um2 with degenerated loads, and the flicker row is pending.
- **The kit's PMOS thermal noise factor is about 1.4 at this bias**, not the 2/3 of the budget (single-device .noise run), so the thermal row misses at tt and ff_hot with the plan's gm1.
- **Neither noise row was met without breaking the settling row.** We made three attempts for each row on copies of the netlist (one record each). The pair carries 73 % of the noise power at 1 MHz and 94 % at 1 kHz at ff_hot and tt. A pair twice as wide meets the thermal row (11.2 nV/rtHz at ff_hot), and a 280 x 2.5 um pair with Cc = 2.5 pF meets both rows (11.4 nV/rtHz and 4.2 uV at ff_hot), but the step then takes 84 to 91 ns at ss_cold. Raising every bias branch 1.4 times on top brought code 32 to 73 ns, but code 0 stayed at 86 ns and the noise at ff_hot rose again. Both rows stay pending.
- **Gate-leakage shot noise dominated .noise below 10 kHz** with a high-impedance gate path in the bench. An SC input looks like about 78 kohm, so the bench AC-shorts the gates and holds them at 0.35 V through 1 Mohm.
- **Voltage injection alone read a loop gain of 1.04 to 1.10 at 200 to 307 MHz** in the phase-1 network, where the true loop gain is 0.1 to 0.2, because the gates load the feedback node. Fix: ota1_ac combines voltage and current injection (Middlebrook).
- **20 Mohm DC paths left the bench's virtual grounds at 0.48 to 0.59 V.** Fix: 200 kohm paths, switched out five clocks before the step in ota1_settle.
- **With the real bias, the input pair and the NMOS cascode left saturation at ff_hot** (114 and 61 mV across them, 63 dB of gain), because the first-stage output level falls 0.11 V from ss_cold to ff_hot while the bias string's cascode source rises 1.4 times. Fix: the pair's well on VDDA (80 mV more at the tail), a shorter cascode resistor with a wider replica, and 2 kohm load degeneration. Gain is now 69 to 71 dB.
- **ss_cold settling was 87 ns.** The output common mode sits about 70 mV low after the step and a 125 MHz ring decays slowly. With an ideal 10 uA bias it settles in 61 ns, and with an ideal 6.34 uA bias in 87 ns, so the 0.63 times current of the constant-gm bias at ss_cold across all of ota1's bias branches causes it. Fix: IOTA1 is now half PTAT and half CTAT. M8 mirrors 5.2 uA from the beta multiplier, and M16 adds M13's Vgs over R3 (5.8 uA at tt), a copy of the trim reference's CTAT branch at four times its current. IOTA1 is 11.1, 10.1 and 13.0 uA at tt, ss_cold and ff_hot, against 10.3, 6.3 and 15.7 uA before, and the CTAT half also rises at slow process, because Vgs does. The worst of the three codes now settles in 60.7 ns at ss_cold (`signoff sim`, schematic netlists with wire loads). The ota1 and bias rows hold at all three corners, and the VDDA current of bias, trim DAC and ota1 at tt rises from 397 to 423 uA in an operating-point run, about 0.03 mW. Start-up after a 1 us ramp at ss_cold now takes 0.18 us.
- **The first offset deck read four ss_cold samples 1 to 2 mV low.** It took the drift of y1 from clock 2, and at ss_cold the output common mode needs about eight clocks after power-up (it overshoots to 0.91 V at clock 4) and moves y1 by up to 12 mV meanwhile. Fix: the deck reads clocks 8 and 12, and starts the clock at 1.2 us to stay near 30 s of CPU a sample.

## ota2

- **Gain was only 41 dB in the first cut.** The NMOS sinks (L = 1 um at 0.3 V Vds) and cascodes (L = 0.5 um) set a low output resistance, and 47 fF CMFB refresh capacitors loaded each output like a 4.2 Mohm resistor. Fix: sinks at L = 2 um, cascodes at L = 1 um, refresh capacitors of 30 fF, input pair at W = 10 um. Gain is now 45 to 46.5 dB (open-loop ramp with the CMFB clocked).
- **The first gain measurement was wrong.** A closed-loop ramp sampled at arbitrary clock phases read 25 to 40 dB because samples landed on switching edges. Fix: an open-loop slow ramp sampled in the non-overlap gap.
- **Voltage injection reads phase margin about 1 degree high.** The gate capacitance is about 2 % of the network capacitance, which advances the phase at the top tones. Kept, because the error is small against the margin.

- **With the real bias, ota2 lost 8 dB of gain and most of its low-side swing at ff_hot.** The NMOS cascode gate sits at VBN plus the bias current times R1, and the constant-gm bias doubles that drop from ss_cold to ff_hot (0.22 to 0.46 V), leaving the cascode 0.14 V at ff_hot (37 dB at mid-scale, range 0.52 to 0.67 V). Fix: R1 from 63 to 34 kohm, which gives 43.8 to 45.5 dB over 0.47 to 0.73 V at every corner.

## comp

- **The comparator had about 0.9 mV of hysteresis.** The NAND SR latch sat directly on the latch output nodes and loaded them by the stored bit. Fix: inverter buffers on both latch nodes and a NOR SR latch.
- **The tail ran 10.1 uA instead of 8 uA.** The mirror used a 1.25 um single-finger diode against a 5 um single-finger tail, and narrow-width threshold shift skewed the ratio. Fix: the tail is four 1.25 um fingers.
- **Offset sigma was 3.0 mV (worst 7.3 mV of 20 samples).** Fix: input pair to 16 um2 and latch inputs to 8 um, which gives sigma 2.3 mV and worst 5.5 mV.

- **comp_tb stopped with "timestep too small" at ss_cold once the real bias was in.** With exactly zero input the noiseless latch sat at its balance point, both nodes at 0.56 V, and the solver failed at the first full-supply strobe. Fix: the bench's tracking level starts at 1 mV, which the search removes in its first steps.
- **An idle-current measure through `par()` failed**, because the internal vector it makes is not in the deck's save list. Fix: measure the sense source's current directly and scale it.

## bias, trimdac, clkgen

- **The start-up kick stayed on at ss_cold.** The sense NMOS (L = 0.5 um) barely conducted with VN at 0.38 V. Fix: the sense device copies the core diode and the pull-up is weaker.
- **The start-up pull-up drew 0.29 uA once running.** Fix: two 0.15/20 um PMOS in series with their gates on VN, 29 to 95 nA.
- **Output mirrors came out 12 % high** because the core runs at 0.3 V Vds and the outputs near 0.65 V. Fix: output width set by ratio to give 10.0 uA at tt.
- **The first PTAT plus CTAT trim reference tracked only the three sign-off corners.** With the CTAT device at core density, the spread of Iu/gm1 over seven process and temperature points was 1.25 to 1.29. Fix: the CTAT device runs at 1 uA in deep weak inversion, which gives 1.13.
- **The trim step had a gap at the MSB at ss_cold** (0.766 mV at 31 to 32 against 0.833 mV elsewhere), because equal steering switches left the MSB source short of headroom. Fix: steering switch width scales with the bit.
- **clkgen non-overlap was 0.93 ns at tt.** The feedback delay was too short. Fix: delay inverters at L = 1.4 um.
- **The CAL latch keeper was non-inverting** (fed from CALQ), found in the netlist before simulation. Fix: fed from CALB.
- **The CAL keeper's stack node was recharged at every P2 edge**, in steps of 3.5 ps, the shortest of the whole clock. Fix: the clocked keeper became a weak static one (L = 1 um), which the transmission gate overdrives in phase 2.
- **Merging edges saved few time points.** Dropping the CK buffer, letting the delayed phases rise with their phases (a fast pull-down in P1DI and P2DI) and strobing the comparator from P2DB cut the Newton iterations of sdm_dc by only 4 % (2256 against 2354 a clock at tt), because every switching node needs its own short steps even when its edge overlaps another. The changes are kept, because they remove four devices and one gate delay and leave the non-overlap at 1.60, 1.61 and 1.52 ns.
- **A start-up time printed as -0** read as negative. Fix: the bench adds 0.
- **A flat ota1 current upset the trim step.** Once IOTA1 carries a CTAT half (see the ota1 notes), gm1 no longer follows the beta multiplier. It rises 34 % at ss_cold and falls 9 % at ff_hot, and the old trim reference would have given steps of about 0.61 mV at ss_cold and 0.85 mV at ff_hot (2 Iu / gm1 at the operating point). Fix: the trim reference takes more of its current from the CTAT branch (M14 at 6 um, R2 at 207 um, M11 at 0.38 um). The trim sweep then gives steps of 0.735 to 0.784 mV and ranges of 24.2, 23.3 and 24.5 mV at tt, ss_cold and ff_hot (`signoff sim`, schematic netlists, 2026-12-21).
- **bias_start passed a bias that never started.** The start-up time was taken from the last moment the current lay outside 5 % of its final value, so a flat current read 0 us. Fix: the bench first measures the crossing of half the nominal 10 uA, and a current that never crosses it leaves that measure empty, which voids the run. The start-up time is the later of that crossing and the 5 % settling, less the ramp. We ran two copies once at tt, ss_cold and ff_hot with `signoff sim` (schematic netlists, 2026-12-21). With the core device XM2 removed the run is voided with "the measure t_on found nothing". With only the start-up device XM5 removed the bias still starts, at 0.38 us after a 1 us ramp at ss_cold against 0.09 us with it, and at 0 us at tt and ff_hot (bias cell of that morning, before its ota1 branch changed). The core's NMOS pair is 1 to 4 in width, so in weak inversion its loop gain is about 4 and the noiseless simulator leaves the zero-current state by leakage alone. The start-up device is kept, because on silicon a leakage path at VN can hold that state.

## ota1 layout

layout/ota1.tcl places the kit's Magic generators and wires them in rows. Every row is a line of generator units with its sources dropped on metal2 to metal3 buses below the devices and its drains and gates raised to buses above, a tap strip under the buses, and one metal4 trunk per net at the right-hand end. The input pair is two rows of ten two-finger units in a 2-D common centroid with a shorted dummy at each end of each row, each row in its own n-tap ring. The loads, NMOS cascodes, second stage and its PMOS loads are interdigitated ABBA patterns. The PMOS cascodes have their bulks on their own sources (AP, AN) in the schematic, so they sit in two mirrored wells side by side and cannot be interdigitated. The capacitors are arrays of cap_cmim units (Cc as 2 x 2 units of 15.25 um, because the generator stops at 30 um) placed over the rows but clear of the input pair, P side and N side either side of a channel of metal4 drops.

- **Generator sizes written as "5.250" came out as 5 um fingers**, which LVS reported as XMNCP at 80 um against 84 um and XM2P at 10 um against 15 um. Fix: sizes are passed to the generators as plain numbers.
- **Tap strips broke the contact rules where they crossed** (Cnt.b, Cnt.c, Cnt.g1, Cnt.g2), because Magic fills each tile of a contact area with its own array of cuts, flush with the diffusion edge, and the first ring overlapped the last dummy's diffusion. Fix: each strip is diffusion 0.5 um wide with its contacts 0.07 um inside and 0.6 um short of its ends, and the ring stands 1 um off the devices.
- **LVS found no rppd in the layout.** Magic writes the GDS without the EXTBlock layer, so the resistors are plain poly. Fix: layout/extblock.py adds EXTBlock over each resistor's poly grown by 0.18 um, the same rule as Magic's own output style.
- **A metal3 track slot sat 0.19 um from the first drain bus** (M3.b), and the two ring rows of the pair left their wells 0.4 um apart (NW.b). Fix: the track band stops 0.09 um past the gate strap, and a ring row's well runs up to the next row.
- **The first floorplan put the capacitors beside the rows** and gave 29,736 um2 with 2.39 pF of wiring capacitance in all, because every track ran from the trunks at the left edge to the capacitors on the right. Fix: rows aligned right against the trunks, buses drawn only from their first landing to the trunk, capacitors over the rows and each track in the row band nearest its pins. The extracted layout is now 18,433 um2 with 1.36 pF of wiring capacitance.
- **`signoff extract` writes the project's netlist when the configuration names one**, so folding its output folded our own file again. Fix: `make extracted` extracts with `-D folded=`, which leaves the configuration without a project netlist, and folds Magic's own netlist.
- **Magic's IHP extraction counts gate poly over the channel as poly-to-substrate capacitance.** One 4 x 4 um two-finger NMOS extracted alone has 4.4 fF from gate to substrate, against 0.65 fF at L = 0.5 um. The model already holds that gate capacitance, so the gate nets carry it twice (CMC1, the gate of the L = 4 um loads, has 139 fF to VSS). The capacitors are kept, so the extracted figures are pessimistic there.

The extracted ota1 (capacitance only, 267 extracted fingers folded into 45 MOS instances, 1.36 pF of wiring capacitance) was run with `signoff sim` at each corner on 2026-12-21, ota1_settle through the ota1 configuration and ota1_gain and ota1_ac through a copy of the modulator configuration with ota1's layout and extracted netlist. The schematic column comes from the same benches at tt on the schematic with its wire loads, run the same day with the same bias cell.

| row | extracted tt | extracted ss_cold | extracted ff_hot | schematic tt |
|---|---|---|---|---|
| ota1_settle, worst of codes 0, 32, 63 (ns) | 59.6 | 64.2 | 49.0 | 55.6 |
| ota1_gain (dB) | 70.7 | 71.9 | 69.0 | 71.2 |
| ota1_ac, lower phase margin (deg) | 69.4 | 73.5 | 62.3 | 70.9 |

With the folded netlist ota1_settle took 278 to 282 s of CPU per corner and ota1_gain 194 to 216 s, against 241 s and 179 s on the schematic at tt. ota1_ac took 924 s at ss_cold and 933 s at ff_hot, against 705 s on the schematic at tt (the time of the extracted run at tt was not recorded).

## Model, calibration logic and the CI runs

The model (model/sdm_model.sv, reuna/model.py), the calibration logic (rtl/cal_ctrl.sv, reuna/cal.py, reuna/offset.py) and the shortened CI runs were built on 2026-12-21. Figures below come from `signoff sim` runs of one bench at one corner on this machine unless a line says otherwise.

- **ota2's gain read 36 dB in the model's block run**, because the bench closed its DC feedback through 1 Mohm resistors, which loaded the output. Fix: the feedback resistors of benches/model_ota2.sp are 100 Mohm to 1.5 Gohm, far above the OTA's output resistance.
- **The trim weights read 1.3 to 3 mV high** when they were taken from the first integrator's output a few clocks after each code move, because the output had not settled. Fix: the offset deck reads the weights as input-referred steps with the RC time constants of the trim gates allowed for, and reads y1 from clock 8 to 22 of each code.
- **ota1's time constant read 0.14 ns**, taken from the ringing right after the step. Fix: the time constant is fitted to the error envelope from 25 to 45 ns and from 50 to 70 ns after the step. It is labelled an estimate, and at ss_cold it reads smaller because the step slews first.
- **ota1 did not clip in the swing run at 3 V of overdrive.** Fix: the swing run drives 5.4 V of overdrive.
- **The capacitor scale measure came back empty** when it was a measure of a measure. Fix: it is computed as a let vector.
- **Gmin-stepping warnings voided the ss_cold model runs**, because the parser treated every line with "error" in it as a failure. Fix: only lines that start with "Error" void a run.
- **-1 dBFS was called unstable** by a rule that asked for the SNDR at -1 dBFS to stay near the -6 dBFS figure. The ideal loop itself gives 68.6 dB at 6 kHz and -1 dBFS (not the plan's 77.8 dB). Fix: a level is stable while its SNDR lies within 20 dB of the peak and y2 does not clip.
- **Icarus stopped on a case over a string with "VVP ERROR" but exited 0.** Fix: the bench uses if/else, and reuna/cal.py fails on any ERROR line in Icarus's output as well as on its exit code.
- **An informational line of the calibration bench was parsed as a figure.** Fix: only the lines that name a figure have the form NAME = VALUE.
- **Relative paths broke the offset deck's includes** when the bench ran from signoff's run folder. Fix: every path is resolved against the project root before it is written into the deck.
- **At ss_cold the first integrator's output crept for several clocks after start-up**, which read as an offset. Fix: the offset deck reads y1 from clock 8.
- **Codes 31 and 32 can come out as a near tie** in the neighbour step, where both give the same count within one. Both lie within half a step of the offset, so either is right; cal_tb's range cases accept either code of a tie.
- **ota1_ac's phase margin depended on where its tone started** (by up to 2 degrees with a 0.5 ns maximum step). Fix: the tone starts at 1.75 us, after the warm-up, and the maximum step stays 0.25 ns.
- **ota1_gain rang at power-up** when the step came before the supplies settled. Fix: the step comes after the supply is up.
- **ota1_settle at code 63 moved with the warm-up** once the warm-up was shortened; the figure is the worst of codes 0, 32 and 63 and moved by under 0.1 ns (not a fault).
- **clkgen_tb could not count SIN pulses against CAL** until v(cal) was saved. Fix: the deck saves it.
- **model_agree's transistor run stopped at ff_hot and +0.25 V** with "timestep too small" at 32.6555 us (about clock 159, 3.2 ns after CLK falls, ngspice naming node vrefp), while sdm_dc, the same circuit at the same input and corner, ran all its 280 clocks (192 ones, `signoff sim signoff/long/convert.toml sdm_dc --corner ff_hot`, 2026-12-21). The stop came at the same instant with ngspice's own start-up file or signoff's, with KLU, with a warm-up of 12 clocks and with the cells in sdm_dc's order. The two decks already differed in their first solution at t = 0, in the eighth digit, and taking one change at a time from one deck to the other traced that to the input sources: the command wrote 0.725000 where sdm_dc writes 0.725. ngspice reads the two strings as numbers that differ in the last bit, and that is enough to put the run on another trajectory. At ff_hot, -0.25 V and 0 V ran through (64 and 128 ones). With the fix all nine runs ran through without a stop, in a run of their own and in the CI run of commit d6ee476. Fix: the command writes its sources as sdm_dc does, so that at +0.25 V it makes the run that sdm_dc makes. Its cells also come in sdm_dc's order, which alone did not move the stop. A run that still stops is made once more with a 0.5 ns maximum step, half the deck's, and the command prints how many runs stopped (stops). A second stop fails the command. The cause of the stop itself is the one traced in the notes on simulation time: a rejected step that restarts from an overflowed iterate.
- **`make speed` could not build a base side with ota1 drawn**, because it included build/sim/ota1.spice, which the Makefile no longer writes. Fix: scripts/speed.sh runs `make extracted` in any base whose Makefile has that target.
- **The transmission-gate CAL switches were measured and not kept.** A gate of 4 um / 0.5 um NMOS and 8 um / 0.5 um PMOS in place of each bootstrapped CAL switch of Cs1, with one inverter added in clkgen for the complement of SCAL, settles Cs1 to VCM in 13.3 time constants at ss_cold (0.72 uV, 11.3 time constants with VCM 50 mV high) and removes 18 of the modulator's 293 MOSFETs. Side by side with `bash scripts/speed.sh 302c1d9 40` it gave 556 accepted and 166 rejected points and 2343 Newton iterations a clock on both sides, and 0.98 of the CPU. The time points come from the switching edges, and the CAL switches do not switch while CAL is low, so the lever saves nothing in the modulator runs. It was not taken, because it would add a clkgen port and move every trajectory for no gain in time.

## Calibration logic layout, sine record, power and area

The calibration logic went through the kit's OpenROAD flow, and the sine record, the power split and the area estimate were built on 2026-12-22. Figures come from `signoff sim` runs of one bench at one corner on this machine.

- **The routed logic meets hold at the fast corner by only 0.096 ns**, close to the flow's hold repair margin of 0.1 ns (HOLD_SLACK_MARGIN), for which the clock-tree stage added 75 hold buffers. The slow corner has 0.51 ns of hold slack and 151.8 ns of setup slack. Nothing was changed, because the repair target is what sets the figure.
- **Two `make convert` runs started together broke the second one**, which read build/layout/ota1.gds while the first was drawing it again ("Unexpected end-of-file" in KLayout), because `layout` is a phony target that every convert rebuilds. Fix: the second run was started after the first had finished its extraction, and each convert writes into its own folder (build/convert/BENCH_CORNER). The extraction is byte for byte the same on every rebuild, so runs that are already going are not disturbed.
- **The sine record's first segments stopped at once** with "unknown subckt" for bias, because a command bench gets only the cells it names in its netlist. Fix: both sine benches name the seven cells, as model_agree does.
- **A restart from `.ic` lines needs the nodes that sources drive left out**, or the operating point would hold a source's node twice. The restart deck drops every node ending in _s and the two supplies, and the split run showed y1 within 1 uV of the unbroken run after the seam.
- **The power split first read 0.587 mW**, 1.4 % over sdm_track's figure, because it counted the 32 clocks right after the 8-clock warm-up, while ota1's supply current was still about 10 % high (502 uW at clocks 8 to 11 against 457 uW settled). Fix: the power run counts from clock 32. sdm_track and model_agree count from clock 8. Their power figure moves by about 1 uW, and the agreement row's counts were not checked against a longer warm-up.
- **A count of 4096 clocks resolves 0.24 mV of input-referred offset**, so the neighbour step cannot tell two codes whose residuals differ by less. In the model_offset run at tt for the datasheet, sample 29 measured 0.456 mV at code 32 before calibration and kept code 31, which left 0.526 mV, because its mismatched step from 32 to 31 is 0.98 mV. The residual stays within half a step plus one count, under the 1 mV row, so nothing was changed.
- **The first area estimate read 0.61 of ota1's drawn area** with allowances of 1.3 times the capacitor area and 4 times the device area. Fix: the estimate uses 8 times the device area plus 10 um2 a device, which puts ota1 within 1 % of its drawn area.

## comp and ota2 layout

layout/comp.tcl and layout/ota2.tcl draw the comparator and the second OTA in the style of ota1's script, with the small drawing helpers in layout/draw.tcl shared by all three. Each cell has its own configuration (signoff/comp.toml, signoff/ota2.toml) with DRC, LVS, capacitance extraction and one row on the extracted cell, and the modulator simulates both from their folded extractions. Figures below are `signoff sim` or `signoff run` runs of 2026-12-22 on this machine.

The comparator rows are centred on one mirror axis, and the right half mirrors the left. The preamplifier pair and the latch input pair are each a dummy, an ABBA group and a dummy, the cross-coupled pairs sit side by side, and each net has metal4 trunks in slots mirrored about the axis. The preamplifier and its bias sit in a VDDA well, and the latch and SR latch in VDDD wells, with no metal shared between the supplies. The load resistors are ten series segments of 14.6 um each. In ota2 the input pair is a dummy, an ABBA group and a dummy in its own tail well with a tap ring, the folding sources, PMOS sources and PMOS cascodes are ABBA pairs, and the CMFB capacitors are left and right pairs over the lower rows.

| figure | comp, extracted | comp, schematic | ota2, extracted | ota2, schematic |
|---|---|---|---|---|
| size (um) | 28.4 x 110.5 | | 53.8 x 95.5 | |
| area from LVS (um2) | 3138.8 | 2077 estimated | 5141.3 | 2579 estimated |
| wiring capacitance (fF) | 298.7 | | 315.2 | |
| decision time at tt, ss_cold, ff_hot (ns) | 1.03, 1.71, 0.64 | 0.68, 1.07, 0.42 | | |
| offset over 20 mismatch samples at tt (mV) | -4.38 to +3.82 | -3.91 to +3.65 | | |
| phase margin at tt, ss_cold, ff_hot (deg) | | | 90.3, 90.4, 90.1 | 91.4, 91.5, 91.4 |
| CMFB settling at tt, ss_cold, ff_hot (clocks) | | | 3, 2, 4 | 4, 3, 5 |

The decision time grows by about half, because the latch nodes carry 27 fF of wiring each.

- **The first extracted comparator had -2.74 mV of offset with no mismatch** (0.0002 mV in the schematic). The CK bus ran beside the LO2 and DI2 buses in both latch rows, with 1.75 fF from CK to LO2 against 0.50 fF to LO1. Averaging the CK capacitances in a copy of the netlist brought it to -0.27 mV, which showed the cause. Fix: every latch row has a given bus order, with supply buses as shields, so both sides of each pair see the same neighbours.
- **Two shield buses of one net in a row were drawn as one**, because they shared a key, and LO2 saw 1.3 fF more to VSS than LO1. Fix: each shield has its own key.
- **Right-aligned comparator rows left -0.9 mV of offset**, because the two devices of a pair sat under different trunks and every one-finger device faced the same way. Fix: rows centred on the mirror axis, trunks in mirrored slots, and the right half's one-finger devices mirrored. The extracted offset with no mismatch is now +0.04 mV at tt.
- **For 0.13 um devices the gate tab's via overlaps the device's own drain column**, so a gate bus must lie above that device's drain bus. The script stops with an error when a bus order breaks this.
- **ota2's first floorplan drew each resistor as one straight rppd** (96 and 65 um) and came to 8221 um2, mostly empty. Fix: series segments, which LVS merges, giving 5141 um2. The extra heads add 0.86 % to each resistor (49.31 against 48.89 kohm for XR2 at tt), and the extracted runs above include it.
- **Magic's rppd generator with `snake 1 nx 4`**, extracted alone, gave a broken device (both ends on one net and a negative width), so no bent resistor is used.
- **ota1's row procedure refused a row narrower than its trunk span.** ota2's pair row is about 13 um wide against 31 um of trunks. Fix: in ota2's copy of the procedure every row's buses reach every trunk.
- **ota2_ac and comp_tb stopped in their own configurations** with "unknown subckt bias", because such a configuration lists only its own cell. Fix: both decks include the bias netlist at the top, as ota1_settle does. The modulator's configuration replaces it with its own copy.
- **The planted layout fault must change the wiring.** A swap of the two latch node names everywhere in the script would draw the same circuit with other labels, and LVS matches it. The planted fault wires the gate of XM5 to its own drain, so XM5 becomes a diode and LVS fails on the unmatched nets LO1 and LO2.

## Decimation filter

rtl/decim.sv takes the modulator's bit at 5.12 MHz and gives 16-bit words at 40 kS/s. A sinc6 CIC by 32 is followed by a 5-tap droop equaliser at 160 kS/s, a 23-tap half-band to 80 kS/s and a 463-tap half-band to 40 kS/s. Each FIR stage has its own multiply-accumulate and works through its symmetric tap pairs, one pair a clock, and the last half-band takes 117 of the 128 clocks of a word. Samples between the stages are 20 bits, with full scale at 2^18, and every stage rounds and saturates. scripts/decim_coefficients.py generates the integer coefficients (fractions of 2^20) into rtl/decim_coefficients.sv and into tests/cases/decim_coefficients.txt, which the integer reference in reuna/decim.py reads, so a slip in the RTL's table shows in the bench. The response figures are computed from the RTL's own table.

- **A half-band is exactly -6.02 dB at a quarter of its input rate**, which for the last stage is 20 kHz. The ripple over 0 to 20 kHz is therefore 6.02 dB, against 0.0018 dB over 0 to 19.52 kHz, and decim_ripple stays on signoff/pending. A full-band last stage that met both the ripple row and the 85 dB stop row would need about 650 taps and about 13 kbit of delay line.
- **A sinc4 CIC cannot give 85 dB of stop band.** Images near 140 kHz fold to about 20 kHz at 160 kS/s, where both half-bands still pass, so only the CIC attenuates them, by 67.9 dB. Sinc5 gives 85.2 dB there. Fix: sinc6, with 31-bit integrators.
- **An equaliser at 40 kS/s left 0.03 to 0.09 dB of ripple below 19.52 kHz**, because its response is symmetric about 20 kHz and cannot follow the droop's slope at the band edge. Fix: the equaliser runs at 160 kS/s, right after the CIC, which gives 0.0018 dB.
- **The equaliser's gain at high frequency cut the stop band to 82.7 dB at 32 kHz** with a 431-tap last half-band. Fix: 463 taps, giving 87.1 dB.
- **The first bench stimulus never reached most of its records.** A word lags its bits by about 15000 clocks, so records of 2000 to 8000 bits gave no word before the reset in mid-record. Fix: every record is at least 15000 bits.
- **The 16-bit word costs the SNDR 0.30 dB by its rounding alone.** Rounding limits a -6 dBFS sine to 92.1 dB, and the model's bits give 83.35 dB with ideal parameters. decim_sndr prints the words with 8 more bits beside them (0.57 dB over the bits), and decim_sndr_loss stays on signoff/pending at -0.3003 dB.
- **A step between the largest stable inputs overshoots the word by about 6 %.** The bench's stimulus steps the model from -0.944 to +0.944 of full scale, so the output saturation is compared with the reference.
- **Icarus refuses a dynamic array's element as a `$fscanf` target.** Fix: the bench reads into temporaries.
- **The flow's rows failed in the CI run of commit 8377460 although the flow had finished.** reuna/flow.py refused every figure above 10^6 as OpenSTA's value for an unconstrained path, and the filter's cell area is 1,090,917 um2. Fix: only the slacks are held to that bound. The same flow results, read again, give 0 violations, 149.83 ns of setup slack and 0.0079 ns of hold slack at the fast corner. CI has not been run on the fix.
- **The filter's flow on two threads would have taken CI past 90 minutes**, because its detailed routing (four iterations, 15579 violations in the first) is the last run left once the modulator's runs end. Fix: its rows run in a configuration of their own beside the modulator's, and its flow runs on eight threads. CI then took 86 minutes.
- **The flow's clock-tree stage stopped with "Max buffer count reached"**, after 8777 hold buffers. The 7000 flip-flops of the half-band delay lines are chains, and at the fast corner with the 5 % derate almost every link needs a hold buffer, more than the resizer's default cap of 20 % new buffers. A repair margin of 0.05 ns in place of 0.1 ns still left 7877 endpoints to repair. Fix: flow/decim/repair.tcl raises the cap to 60 % for the clock-tree and global-route repairs, and the clock-tree stage then placed 11204 hold buffers.

## Faulty copies

Each copy below is a patch in tests/faults/ applied to a copy of the project, run once on 2026-12-21 unless it is a planted fault that CI runs.

| copy | run | result | caught |
|---|---|---|---|
| cal_ctrl_keeps_wrong_half (a search step keeps the wrong half) | cal_tb, and in CI as a planted fault of row cal_bench | 12 failures | yes |
| sdm_cd2_open (Cd2 left out of the second integrator) | sdm_track at tt cut to the warm-up and 64 clocks | y1 swings 1.289 V and y2 1.122 V against 0.55 and 0.2 V | yes, by y1_swing and y2_swing |
| clkgen_sin_ignores_cal (SIN follows P1D with CAL high) | clkgen_tb at tt | 6 SIN pulses with CAL high | yes, by sin_pulses_cal_high |
| clkgen_sin_ignores_cal | model_offset at tt | y1 leaves its linear range and the command fails | yes, the row gets no figure |
| trim outputs crossed (a copy changed by hand, no patch kept) | model_offset at tt | 24.16 mV after calibration | yes, by offset_after_cal |
| sc2_cd2_one_unit (Cd2 drawn as one unit per side instead of two) | model_sndr at tt, ss_cold and ff_hot on a copy of 6b74b90 (2026-12-22), and in CI as a planted fault of row sndr | 48.89, 45.36 and 50.30 dB, against 80.57 dB at tt without the fault | yes, by sndr |
| count window of 4095 clocks instead of 4096 (a copy changed by hand, no patch kept) | cal_tb | no failure; the residual moves by about 0.12 mV | no |
| cal_ctrl_count_window_short (each step counts 4095 clocks, from one clock late), 2026-12-22 | cal_tb with its count check, and in CI as a planted fault of row cal_bench | 46 failures, the logic's count one below the bench's at the end of a step | yes, by cal_bench |
| decim_coefficient_off_by_one (the second half-band's innermost tap one LSB high in the RTL), 2026-12-22 | `python3 -m reuna.decim bench` in a copy, and in CI as a planted fault of row decim_bench | 38 words differ from the integer reference | yes, by decim_bench |
| comp_layout_latch_pair_swapped (the gate of XM5 wired to its own drain), 2026-12-22 | LVS of comp in a copy, and in CI as the comparator's planted layout fault | unmatched nets LO1 and LO2 | yes, by lvs |

Drawing Cd2 as one unit per side halves the second integrator's DAC weight against its input weight. The model reads the capacitors from the SPICE of sc2, so y2 runs into the second OTA's output limit and no input level is stable. On the model, Cd2 at three units gave 79.72 dB and Cs2 at two units 79.25 dB, both still over the row, so those slips are not caught by sndr.

The short count window was a miss of cal_tb: the bench held the residual offset, and one clock less of counting moves it by less than its tolerance. cal_tb now counts the ones of D over each step's window itself and compares its count with the logic's at the step's last clock, and the same slip, kept as a patch, fails it.
