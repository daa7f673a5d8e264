* modulator testbench surroundings, shared by the sdm decks
.include $ROOT/spice/sc1.spice
.include $ROOT/spice/sc2.spice
.include $ROOT/spice/sdm.spice

* SUPPLIES, ramped from 0 in 1 us
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 PWL(0 0 1u {vddd})

* REFERENCES, 10 ohm and 1 nF, ramped with the supplies
Vrefp refp_s 0 PWL(0 0 1u 0.85)
Rrefp refp_s vrefp 10
Crefp vrefp 0 1n
Vrefn refn_s 0 PWL(0 0 1u 0.35)
Rrefn refn_s vrefn 10
Crefn vrefn 0 1n
Vcm cm_s 0 PWL(0 0 1u 0.6)
Rcm cm_s vcm 10
Ccm vcm 0 1n

* CLOCK, 5.12 MHz through 50 ohm with 1 ns edges, from 1.5 us
.param period=195.3125n tclk=1.5u
Vclk clk_s 0 PULSE(0 {vddd} {tclk} 1n 1n {period/2-1n} {period})
Rclk clk_s clk 50
* The CLK net's routing. Without it the net between Rclk and the gate resistances of the clock
* generator held no charge at all, and with a longer maximum step a run stopped at a clock edge.
Cclk clk 0 0.5p

* SIGNAL, 100 ohm per side
Rinp inp_s vinp 100
Rinn inn_s vinn 100

* LOGIC PINS, 1 kohm
Rcal cal_s cal 1k
Rt5 t5_s t5 1k
Rt4 t4_s t4 1k
Rt3 t3_s t3 1k
Rt2 t2_s t2 1k
Rt1 t1_s t1 1k
Rt0 t0_s t0 1k

* MODULATOR, bit into the next stage's input
xdut vdda vddd 0 clk vinp vinn vrefp vrefn vcm cal t5 t4 t3 t2 t1 t0 d sdm
Cd d 0 20f

* SOLVER
* Runs stopped with "timestep too small" right at a clock edge, tens of clocks in, when the
* maximum step was 20 ns (which raises ngspice's smallest step with it) or with the default
* vntol and abstol. The decks keep the 1 ns maximum step that tstep gives, and these settings
* gave the same bits and y2 within 0.03 mV over 108 clocks.
.option itl4=100 vntol=1e-5 abstol=1e-11
