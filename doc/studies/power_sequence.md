# Power sequence

The stage is powered up with VDDNOM first, then VDDh, then BIAS_EN, and the RF envelope ramps up after a fixed wait. The ramp bench runs that sequence with the sequencer of `sequencer/` and checks every terminal pair, junction and tub diode over the whole of it. This study chose the three quantities that the sequence leaves open: the regulators' ramp time, the number of RF cycles over which the envelope ramps, and the bench's time step outside the RF window. Each figure below is one run of `.venv/bin/python benches/studies/power_sequence.py` on the schematic (about 10 minutes with its four jobs on eight cores), which varies one table value or bench constant at a time around the table's values (1 ms, 48 cycles, 500 steps a ramp, 100 points an RF cycle) and writes every run to doc/studies/power_sequence.csv. The figures are the largest over the whole sequence, and "stopped" marks a run in which ngspice stopped with too small a time step.

## Supply ramp time

Forward bias of the worst junction (V), against the ramp time of both rails:

| ramp_s | tt | ss_hot_low | ss_cold_high | ff_cold_high | ff_hot_high | fs_cold_low | ss_hot_low_rclow |
|---|---|---|---|---|---|---|---|
| 0.5 us | 0.478 | 0.374 | 0.591 | stopped | 0.340 | 0.597 | 0.385 |
| 2 us | 0.420 | 0.322 | 0.546 | 0.517 | 0.301 | stopped | 0.332 |
| 5 us | 0.384 | 0.289 | 0.516 | 0.485 | 0.301 | 0.529 | 0.298 |
| 20 us | 0.343 | 0.243 | 0.472 | 0.436 | 0.301 | 0.490 | 0.259 |
| 100 us | 0.296 | 0.243 | 0.427 | 0.392 | 0.300 | 0.446 | 0.259 |
| 1 ms | 0.280 | 0.243 | 0.378 | 0.339 | 0.264 | 0.383 | 0.259 |

While VDDNOM rises with VDDh still at 0 V, the gate capacitance of the switch SA3 pulls D3 up with VDDNOM while the choke holds OUT at 0 V, so M4's body to drain junction (D3 to OUT) carries D3's charging current. The n-well of the G3 switches lags VDDNOM in the same way and charges through SA3's source junction. Both currents scale with the ramp rate, and at -40 C a junction needs about 0.13 V more than at 27 C for the same current, so the cold corners set the ramp. Stress is the same for every ramp time within 0.1 mV, because it is set by the RF burst. The table's ramp is 1 ms, the only value at which every corner holds 0.4 V, with 17 mV of margin at fs_cold_low (M4's body to drain, during VDDNOM's ramp).

A slower ramp alone was not enough at first. An earlier version of the sequencer waited 8 clocks (280 ns) after BIAS_EN, and in its runs the burst began while VDDh was still on its way up from its power-good level (3.28 V, 73 % of the highest corner's 4.51 V), so that the slower the ramp, the lower the VDDh of the burst. Its 0.5 us runs also started the burst with BIAS at 0.63 V of its 1.10 V, because IBIAS must first charge the 100 pF DC block of the input network. A run of that version with the bias wait held open showed BIAS within 1 % of its final value 1.06 us after BIAS_EN, against 0.74 us by hand for the charge alone. The bias wait is now 8192 clocks (286.5 us), which covers the rest of VDDh's ramp, 0.273 ms at the highest corner, and twice the charge time.

## RF envelope ramp

Forward bias (V) and stress (V) against the number of RF cycles of the envelope's linear ramp:

| rf_ramp_cycles | tt | ss_hot_low | ss_cold_high | ff_cold_high | ff_hot_high | fs_cold_low | ss_hot_low_rclow |
|---|---|---|---|---|---|---|---|
| 1 (abrupt) | 0.497 | 0.379 | 0.397 | 0.401 | 0.481 | 0.502 | 0.390 |
| 8 | 0.331 | 0.313 | 0.378 | 0.339 | 0.365 | 0.422 | 0.318 |
| 20 | 0.310 | 0.271 | 0.378 | 0.339 | 0.307 | 0.386 | 0.288 |
| 48 | 0.280 | 0.243 | 0.378 | 0.339 | 0.264 | 0.383 | 0.259 |
| 96 | 0.260 | 0.224 | 0.378 | 0.339 | 0.241 | 0.383 | 0.250 |

| rf_ramp_cycles | tt | ss_hot_low | ss_cold_high | ff_cold_high | ff_hot_high | fs_cold_low | ss_hot_low_rclow |
|---|---|---|---|---|---|---|---|
| 1 (abrupt) | 3.5070 | 3.4785 | 3.5570 | 3.5283 | 3.4653 | 3.4782 | 3.4469 |
| 8 | 3.5048 | 3.4783 | 3.5517 | 3.5178 | 3.4639 | 3.4746 | 3.4468 |
| 48 | 3.5048 | 3.4783 | 3.5516 | 3.5168 | 3.4639 | 3.4744 | 3.4468 |

The first RF cycles from rest drive the switch wells of G3 and G4 through their source junctions before the wells reach their RF levels. An abrupt enable puts 0.502 V across SA4's source junction at fs_cold_low, and the stress peaks up to 11.5 mV above the burst's (ff_cold_high). The junctions of the first cycles fall under 0.4 V between 8 and 20 cycles, and from 48 cycles up the worst junction of the cold corners is the power-up one of the previous section, so the envelope's ramp no longer sets it. The table's ramp is 48 cycles, more than twice the knee, and the datasheet states it as a requirement on the driver.

## Time step

The bench steps the supply phases at a fixed fraction of the ramp time, and the RF window at the carrier's breakpoints. Forward bias (V) against the steps a ramp, and stress and forward bias (V) against the carrier's points an RF cycle:

| steps_per_ramp | tt | ss_cold_high | fs_cold_low |
|---|---|---|---|
| 100 | 0.3000 | 0.3766 | 0.3802 |
| 300 | 0.2807 | 0.3773 | 0.3827 |
| 500 | 0.2804 | 0.3775 | 0.3829 |
| 1000 | 0.2803 | stopped | stopped |

| rf_points_per_cycle | tt | ss_cold_high | fs_cold_low |
|---|---|---|---|
| 100 | 3.5048 / 0.2804 | 3.5516 / 0.3775 | 3.4744 / 0.3829 |
| 200 | stopped | stopped | 3.4748 / 0.3829 |

At 100 steps a ramp (10 us) G4 overshoots as SB4 turns on near the top of VDDh's ramp, which reads 0.019 V of forward bias at tt that finer steps do not show. 500 steps agree with 300 within 0.3 mV, and the bench takes 500. The carrier at 200 points a cycle moves stress by 0.4 mV at fs_cold_low. With 100 points a cycle the breakpoints' step cuts leave about four time points a segment, 2.7 ps on average, finer than the pa bench's 5.5 ps.

ngspice stopped with too small a time step in six runs, each time where the time step was fine: at the cold corners as VDDNOM passes 0.78 V with 1000 steps a ramp, in the fast ramps at ff_cold_high and fs_cold_low, and at BIAS_EN's falling edge with 200 points a cycle. Reduced decks of the stage alone, with a PWL ramp in place of the sequencer, stopped in the same way, and removing any one of M1, a gate switch, the G3 and G4 hold capacitors or the tub diodes let them finish, so no single device is the cause. The decks of two stopped runs (1000 steps at fs_cold_low, 200 points at tt) finished with `option gmin=1e-10`, `option xmu=0.4` or `option reltol=1e-4`, and the last of these did not help the two fast-ramp runs. None of these options is in the bench, because the chosen settings finish at every corner. A run that stops fails the bench, so this cannot pass unseen.

## Agreement with the pa bench

The burst's stress at tt, 3.5048 V on the VDDNOM to VSS decoupling, is 18.6 mV below the pa bench's 3.5234 V. The pa bench feeds both rails from ideal sources, and the ramp bench from regulators with 0.1 ohm of output resistance, which changes the ripple between VDDNOM and VSS. The pa bench's deck with the same 0.1 ohm in each supply gives 3.5052 V, 0.4 mV from the burst. The burst is settled: the largest stress of each RF cycle stays within 0.2 mV from its eighth full-power cycle to its 80th.

## State timing at tt

The signoff run at tt entered the states at the following times (us), against a calculation from the ramps, the levels and the clock of 34.97 ns:

| State | Run | By hand |
|---|---|---|
| vddnom_up | 0.036 | the first clock edge and 1 ns, 0.036 |
| vddh_up | 900.51 | 0.9 of the 1 ms ramp after vddnom_up, up to one 2 us step and one clock later, 900.04 to 902.07 |
| bias_wait | 1701.35 | 0.8 of the ramp after vddh_up, the same, 1700.51 to 1702.55 |
| rf_up | 1987.85 | 8192 clocks after bias_wait, 1987.85 |
| rf_down | 1987.99 | four clocks after rf_up, 1987.99 |
| bias_off1 | 1988.06 | the clock after the envelope's 52.5 ns ramp down, 1988.06 |
| vddh_down | 1988.13 | two clocks after bias_off1, 1988.13 |
| vddnom_down | 2889.55 | 0.9 of the ramp after vddh_down, up to one step and one clock later, 2888.13 to 2890.17 |
| done | 3790.83 | 0.9 of the ramp after vddnom_down, 3789.55 to 3791.59 |

## The vddh_first fault

A first version of the fault swapped the rails in the power-up states, so that VDDh came up first and VDDNOM followed once VDDh passed its power-good level. It was not caught: VDDNOM had reached 0.9 V by the time VDDh finished its ramp, and the largest pair was 3.083 V at ss_cold_high, against 3.5516 V for the clean design. The fault in tests/faults swaps the enable wires at the sequencer's dac_bridge, so that VDDh comes up and VDDNOM never does. In the fault run of `signoff run`, SB3's gate to source (VDDNOM to D3) then reaches 4.463 V at ff_hot_high and 4.255 V at ss_cold_high, against 4.11 V in the reviewer's static calculation there, and exceeds 3.63 V at six of the seven corners (3.393 V at fs_cold_low). The sequence stops in vddnom_up.

## What was not run

The study ran on the schematic only, with no mismatch samples and no extraction. Ramps longer than 1 ms, regulator models with a load response of their own, an envelope shaped other than linearly, and an idle time before the burst longer than the bias wait were not tried. The stops of ngspice were not traced to a cause.
