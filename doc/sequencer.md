# Power sequencer and the ramp bench

The stage is powered up and down by a sequencer built from XSPICE digital models in `sequencer/`. A `d_state` machine (`pa_sequencer.state`) steps on the bench's clock, a 13-bit counter of `d_tff` flip-flops times the bias wait, and `adc_bridge` and `dac_bridge` models connect it to the analog circuit. The subcircuit `pa_sequencer` in `pa_sequencer.spice` holds all three. It belongs to the benches, not to the stage, and no part of it is laid out.

## Ports

| Port | Kind | Use |
|---|---|---|
| clk | digital | clock, one rising edge every 32 RF cycles (915 MHz / 32) |
| vddnom_sense, vddh_sense | analog in | the rails at the board, read at their power-good and off levels |
| en_vddnom, en_vddh | analog out | regulator enables, 0 V or logic_v with 1 ns edges |
| bias_en | analog out | BIAS_EN's lead, 0 V or logic_v with the dac_bridge's 1 ns edge |
| rf_env | analog out | RF envelope, from 0 to 1 in rf_ramp_s |
| s3 to s0 | digital | the state number, printed by the bench |

The parameters pg_vddnom, pg_vddh, off_vddnom, off_vddh, logic_v and rf_ramp_s are set by the bench from the sizing table, section `supply`.

## States

| State | Name | Outputs on | Leaves when |
|---|---|---|---|
| 0 | off | none | the first clock |
| 1 | vddnom_up | en_vddnom | VDDNOM is at its power-good level (2.97 V) |
| 2 | vddh_up | en_vddnom, en_vddh | VDDh is at its power-good level (3.28 V), or to 10 when VDDNOM's is lost |
| 3 | bias_wait | the above and bias_en | the counter reaches 8191 (8192 clocks, 286.5 us), or to 8 when a power-good is lost |
| 4 | rf_up | the above and the envelope | the envelope is at full scale, or to 7 when a power-good is lost |
| 5, 6 | rf_full1, rf_full2 | as in 4 | one clock each, or to 7 when a power-good is lost |
| 7 | rf_down | envelope ramping down | none of the envelope is left |
| 8, 9 | bias_off1, bias_off2 | en_vddnom, en_vddh | one clock each |
| 10 | vddh_down | en_vddnom | VDDh is below its off level (0.41 V) |
| 11 | vddnom_down | none | VDDNOM is below its off level (0.33 V) |
| 12 | done | none | never |

A power-good level that never comes holds the machine in state 1 or 2 with every later output off. A rail that drops during the burst starts the power-down at state 7, so the envelope ramps down before BIAS_EN falls and VDDh is switched off before VDDNOM.

The bias wait covers two things. VDDh is still ramping when it passes its power-good level, and at the highest corner (4.51 V) it needs 0.273 ms more to finish its 1 ms ramp. IBIAS must also charge the 100 pF DC block of the input network and the BIAS capacitor to the bias voltage, 0.74 us by hand (1.1 V of 108.7 pF at 162 uA). The wait of 286.5 us is longer than the settling time plus twice the charge time, 274.2 us. A wait of 8 clocks (280 ns), tried first, let the RF burst start with BIAS at 0.63 V.

## Requirements on the system

The stage's figures hold only with the following, and the datasheet must state them as requirements:

- Each regulator ramps its rail from 0 V to its final value in 1 ms, and its output resistance, with the board's wiring to the rail, is at most 0.1 ohm. With a slower soft start or a higher resistance, VDDh falls back under its power-good level when BIAS_EN rises, and the sequencer powers down without a burst.
- VDDNOM is held close to 3.3 V. VDDNOM 5 % high fails the stress row at tt and ss_cold_high.
- The RF driver ramps its envelope up and down over at least 48 RF cycles.
- VDDh is switched on only after VDDNOM's power-good and switched off before VDDNOM.

## The ramp bench

`python -m garst.bench ramp` runs the stage with its package, networks and pads, the two regulator models, the reference current from the VDDNOM rail, the sequencer and the RF source. Each regulator model is an enable threshold, an XSPICE `slew` limited to the rail's value per ramp time, and its output resistance. The RF source is its envelope times a carrier written as a PWL of 100 points a cycle over the RF window only, so that its breakpoints force fine steps there and the supply phases run at steps of a five-hundredth of the ramp time (2 us).

The bench runs ngspice twice. The first run has no carrier and finds the time at which rf_up is entered. Both runs are the same circuit up to that time, so the second run writes the carrier from two RF cycles before it to the latest time at which the envelope can have ended, which it bounds from the clocks of the RF states. A run in which the envelope is on outside that window fails.

The bench prints stress_v, forward_v and junction_reverse_ratio over every time point of the second run, each from a vector operation in the control script and rechecked from the raw file with the tolerances of the pa bench. It prints sequence_done, which is 1 only when states 0 to 12 were entered in that order, each once, and the envelope was at full scale for at least 64 RF cycles, the time at which each state was entered, and the ngspice CPU time of both runs.

Note these choices, each found by a run of the study "Power sequence":

- The clock is digital (`d_osc`). An analog pulse clock's breakpoints made ngspice stop with too small a time step as VDDNOM passed 0.6 V to 0.8 V.
- The control script sets `option xtrtol=7`, the truncation tolerance of the pa bench. XSPICE lowers it to 1 by default, which stopped the time step on microvolt ringing of VSS.
- 100 steps a ramp left a numerical overshoot of G4 as SB4 turns on during VDDh's ramp, worth 0.019 V of forward bias at tt, and 1000 steps a ramp stop ngspice at the cold corners. 500 steps agree with 300 within 0.3 mV.
