# Sizing

The switched-cascode class-F stage is sized for 915 MHz into a 25 ohm load in two passes. The first pass sizes the stack at the typical corner from swept device figures and a class-F model. The second pass takes the stack that the study "Stack design" chose, makes its networks, pads and decoupling again, and runs it on the pa bench at every corner of the specification. `make sizing` runs both passes and writes the table design/pa_stage.toml, from which the schematics, the cells and the benches take their widths and network values. A test regenerates the table and fails when the committed one is stale.

Unless the text names another run, every figure below comes from the run of `make sizing` that wrote the committed table, and you can read it there under the key named. The second pass overwrites part of what the first pass wrote. The first pass's own figures that the table no longer holds come from the first pass alone, which you can write into a separate file in about 35 s:

```
.venv/bin/python -m garst.sizing --first-pass-only --out build/first_pass/pa_stage.toml --runs build/first_pass/runs
```

## Sections of the table

| section | written by |
|---|---|
| stage, finger, bias, corner | first pass |
| first_pass, feasibility, power_budget_db, drain_farad, expected_peak_v | first pass, for its own 3500 um stack (the second pass adds `first_pass.decoupling`, the first pass's decoupling plan) |
| widths_um, fingers, tub, output_network, input_network, supply_network, supply, vddh, stack, decoupling | second pass |
| pads | first pass, except `count` |
| mirror | first pass, except `ratio` and `m1_quiescent_a` |
| network_report | the end of the run, from the table's own rounded network values |

## First pass

### Device figures

Each corner of the specification gets one ngspice deck in build/sizing/CORNER, run on one thread with the kit's models found through $PDK_ROOT and $PDK. The MOSFETs come from the combined library at the corner's process. The tub junctions pw2dn and ps2dn come from the kit's ngspice parasitics folder, with the area and perimeter multipliers of the corner's process file. Every sweep point is fixed. Every figure is taken on one 10 um finger at L = 0.5 um and divided by its width.

| figure | key under `corner.NAME` | bias |
|---|---|---|
| on-resistance, ohm um | `n_ron_ohm_um_vgsV`, `p_ron_ohm_um_vgsV` | VGS 1.5, 2.0, 2.6, 3.0 and 3.3 V, VDS 50 mV |
| threshold voltage | `n_vth_v`, `p_vth_v` | VGS 1.0 V, VDS 0.1 V |
| Cgs, Cgd and drain junction, fF/um | `n_cgs_ff_um_…`, `n_cgd_ff_um_…`, `n_cdj_ff_um_…` | VGS 1.1 and 3.3 V, VDS 0.5, 1.0, 2.0 and 3.3 V |
| tub junctions, aF/um2 and aF/um | `pw2dn_af_um2_revV`, `pw2dn_af_um_revV`, the same for ps2dn | 0, 1, 2, 3.3, 5 and 7 V reverse, AC at 915 MHz |
| stack current, mA/um | `stack_ma_um_voutV` | four equal nfets, M1's gate at its peak drive, the cascode gates at VDDNOM, top drain 0.1 to 3.0 V |

The pfet figures use the same magnitudes with every voltage negated. Cgs and Cgd include the overlap capacitance. The drain junction is taken with the transistor primitive's own ad and pd, so it belongs to the drawn finger.

| on-resistance at VGS = 3.3 V | nfet (ohm um) | pfet (ohm um) |
|---|---|---|
| tt | 2156 | 6882 |
| ss_hot_low and ss_hot_low_rclow, the worst | 2852 | 8714 |

### Stack and power

The knee of the class-F wave is the stack's drain voltage at the peak of a half-sine current whose fundamental drives the load at the drain. The fundamental of a maximally flat third-harmonic wave is 2/sqrt(3) times (VDDh minus the knee). The knee, the current and the fundamental are therefore solved together from the swept stack curve (`classf.knee`).

This model is optimistic, and the feasibility point of the plan shows by how much (section `feasibility`).

| at 1500 um, 40 ohm and VDDh 4.0 V | model | feasibility run |
|---|---|---|
| Pout | 20.69 dBm | 19.05 dBm |
| knee | 1.26 V | 1.5 V |
| PAE | 55.3 % | 32.9 % |

The first pass therefore aims the model at 22 dBm plus this gap of 1.64 dB (`first_pass.model_gap_db`), and scales its PAE by the same comparison. VDDh is held at the 4.0 V of the feasibility point.

The narrowest equal stack that reaches the target is 3500 um a device into 25 ohm at the drain. Its knee is 0.89 V, the peak drain current 0.288 A and the OUT peak 7.11 V. The extra 3 dB over the feasibility point come from three places (`power_budget_db`).

| source | change | dB |
|---|---|---|
| knee | 1500 to 3500 um, knee 1.26 to 0.89 V at 40 ohm | +1.97 |
| load at the drain | 40 to 25 ohm, so the output network no longer steps the load up | +1.19 |
| output network | efficiency 93.9 % to 90.4 %, because the drain capacitance grows to 5.35 pF | -0.17 |

| result at tt (`first_pass`) | model | expected after the feasibility gap |
|---|---|---|
| Pout | 23.68 dBm | 22.04 dBm |
| PAE | 62.0 % | 36.8 % |

The first pass asks for 8.21 dBm of available input power (`first_pass.input_dbm`), and its output network passes 90.4 % of the drain power to the load. Both figures already include the package model of the section "Package, pads and bond wires" below.

The gate switches follow the feasibility point in proportion. The G3-to-VDDNOM switch is as wide as the cascode (3500 um) and the other three are half of it (1750 um). The fingers are 25 um long (`finger.width_um`). The gate resistance budget allows the series resistance of a gate strapped at both ends to reach 5 % of its reactance at f0. A 27.1 um finger meets it, and a finger contacted at one end meets it only up to 13.5 um. In the first-pass run each stack device has 140 fingers, 560 in the stack, and the switches add 350 more.

### Expected pair peaks

The table records, for each terminal pair of M1 to M4 and the four switches, the larger voltage of two states (`expected_peak_v`). At the trough the stack carries its peak current, the knee is shared evenly over the four devices and the cascode gates sit at VDDNOM. At the OUT peak M1's drain is at the 3.142 V of the feasibility run, the rest of the swing is shared evenly over M2, M3 and M4, and each switched gate follows its drain. The worst pair is M1 gate to drain at 3.53 V. It is set by M1's gate swing of 1.49 V (`bias.m1_gate_swing_v`), which was chosen to keep that pair 0.1 V inside 3.63 V. These are estimates of an evenly shared swing, which the plan's stack does not reach. The second pass replaces them with simulated peaks (`stack.peak_v`).

### Networks, pads and decoupling of the first pass

The second pass makes every network again, so the figures in this section come from the first-pass run given at the top, except where a key is named. That run was made before the package model with coupled wires and runs existed, and was not repeated, so its network figures describe the first pass with uncoupled wires and no runs.

The output network presents 25.0 ohm at the drain at f0 with 5.35 pF of drain capacitance tuned out, 0.28 ohm at 2f0 and 520 ohm at 3f0. Looking into the network alone, without the drain capacitance, it shows 15.7 + j12.1 ohm at f0 and 0.23 + j10.8 ohm at 3f0.

| element | value | loss resistance (ohm) |
|---|---|---|
| trap inductor (trapl) | 0.513 nH | 0.059 |
| trap capacitor (trapc) | 7.94 pF | 0.073 |
| series match element (series) | 0.987 nH | 0.114 |
| shunt match element (shunt) | 12.5 pF | 0.046 |

The OUT pads and bond wires, the choke, the 3f0 tank and the DC block are the same as in the second pass. The input network matches the gate of a 3500 um M1, modelled as 5.43 pF, with a series inductor of 15.05 nH and a shunt inductor of 8.35 nH. It passes 88.3 % of the available power to the gate.

| pads and wires | first pass | second pass |
|---|---|---|
| OUT bond wires | 2 | 2 |
| VSS down-bonds | 4 | 16 |
| VDDNOM bond wires | 2 | 4 |

The on-chip VDDNOM capacitance of the first pass is chosen so that it resonates with the first pass's supply loop (its two VDDNOM wires, four VSS down-bonds and the runs, 0.431 nH in `first_pass.decoupling.supply_loop_henry`) at 1.29 GHz, the geometric mean of f0 and 2f0. That needs 35.10 pF, of which two thirds (23.40 pF) sit at the gate of M2 and the rest (11.70 pF) at the pads. With the board side of the wires held at AC ground, as the benches' VDDNOM source holds it, M2's gate to drain and gate to source capacitance leave 0.25 V of ripple on G2 at f0 (`first_pass.decoupling.g2_ripple_f0_v`). The ripple comes from the swings of M2's drain (2.0 V) and source (1.5 V) in the first-pass states. That is a large share of M2's gate drive, and the capacitance that would cut it much further (about 300 pF) does not fit on the die. The second pass therefore takes the ripple into the stack's stress and forward rows.

The bias mirror of the first pass gives M1, 350 times as wide as the reference, about 57 mA at rest. With the first pass's 4.0 V, the choke and the capacitance at OUT resonate at 449 MHz, and the power-good level of VDDh is 3.20 V.

## Second pass

### Stack and pads

The second pass redesigns the table for the stack that the study "Stack design" chose (`CHOSEN` in `garst.sizing.stack`). It sets the following.

| quantity | value | key |
|---|---|---|
| M1 to M4 | 1750 um each | `widths_um` |
| fingers of a stack device | 70 | `fingers.per_stack_device` |
| G3-to-VDDNOM switch (SA3) | 1750 um | `widths_um.SA3` |
| G3-to-D3 switch (SB3) | 875 um | `widths_um.SB3` |
| G4 switches (SA4, SB4) | 1750 um each | `widths_um.SA4`, `widths_um.SB4` |
| load seen at the drain at f0 | 35 ohm | `stack.drain_ohm` |
| available input power | 5 dBm | `stack.input_dbm` |
| G3 hold capacitance to VDDNOM | 3 units of 25 um MIM | `stack.g3_hold_units` |
| G4 hold capacitance to G3 | 2 units of 25 um MIM | `stack.g4_hold_units` |
| damping resistor of the pad-side decoupling | 5 ohm | `stack.decoupling_damping_ohm` |
| nominal VDDh | 4.1 V | `vddh.nominal_v` |

The pad counts are given in the first pass's section above. The stack devices and switches hold 525 fingers, against 910 in the first pass.

### Output network

The output network, seen from the die's OUT node through the OUT run, pads and coupled wires, presents 35.0 ohm at the drain at f0 with 3.33 pF of drain capacitance tuned out (`output_network.drain_farad`), 0.49 ohm at 2f0 and 645 ohm at 3f0 (`network_report.fN_drain_ohm`). Looking into the network alone, without the drain capacitance, it shows 24.2 + j16.2 ohm at f0 and 0.47 + j17.4 ohm at 3f0, the inductance that resonates with the drain capacitance. It passes 92.2 % of the drain power to the load (`network_report.output_efficiency`), a loss of 0.35 dB. An ngspice AC run of the written subcircuit gives the same three impedances (tests/test_networks.py).

| element | name in the table | value | loss resistance (ohm) |
|---|---|---|---|
| choke from VDDh | choke | 22 nH | 2.53 |
| 2f0 trap inductor, in series with the trap capacitor to ground | trapl | 1.12 nH | 0.129 |
| 2f0 trap capacitor | trapc | 4.80 pF | 0.121 |
| 3f0 tank inductor, in parallel with the tank capacitor | tankl | 2.2 nH | 0.253 |
| 3f0 tank capacitor | tankc | 1.528 pF | 0.379 |
| series match element | series | 2.22 nH | 0.255 |
| shunt match element | shunt | 8.23 pF | 0.070 |
| DC block | block | 100 pF | 0.006 |

Every off-chip inductor has a Q of 50 and every capacitor a Q of 300 at f0, as in the paper "A High Voltage Swing 1.9 GHz PA in Standard CMOS" (section VI.A), held by a fixed series resistor. The trap and the match are solved for the conditions at f0, 2f0 and 3f0. The match orientation (series element first, `output_network.match_order`) is the one of the two that gives the higher efficiency. The OUT pads, wires and run are in the package subcircuit, not in this table. The trap inductor of 1.12 nH is close to what a board trace adds by itself, so the trap will need a second look when the board is drawn.

Note that the second pass takes the drain capacitance at the first pass's VDDh of 4.0 V, because it redesigns the networks before it sets VDDh to 4.1 V. A run of `.venv/bin/python -m garst.sizing.stack --redesign` on the committed table takes it at 4.1 V instead (3.30 pF), so its match values differ from the table's by about 1 %.

### Input network

The input network is an L-match from the 50 ohm source to the gate of M1, with a 100 pF coupling capacitor so that the gate keeps its on-chip bias. The gate is modelled as its capacitance at bias (2.71 pF, with the gate to drain part doubled) in parallel with a 200 ohm bias feed resistor, which sets the real part and is built into the stage. The network, with the RFIN lead, wire, pad and run in the path, shows 50.0 ohm at f0 (`network_report.input_ohm`) and passes 92.2 % of the available power to the gate (`network_report.input_efficiency`).

| element | name in the table | value | loss resistance (ohm) |
|---|---|---|---|
| series inductor | inseries | 13.67 nH | 1.57 |
| shunt inductor | inshunt | 21.8 nH | 2.51 |
| coupling capacitor | inblock | 100 pF | 0.006 |

### Package, pads and bond wires

The package is a QFN whose exposed paddle is the board's ground, and the table's [package] section holds its pad plan. Each pad is 80 um square at a 100 um pitch, with metal 1 at the bottom, 0.178 pF from the kit's Magic extraction figures (25.78 aF/um2 and 40.57 aF/um), and every pad carries it, IBIAS and BIAS_EN included. VSS has 16 down-bonds of 0.6 mm to the paddle, and the other pads have 1.0 mm wires to leads, all 25 um gold. The VSS and VDDNOM pads share the south edge in an alternating order (`package.supply_order`), OUT is on the east edge, RFIN on the west and IBIAS and BIAS_EN on the north. The wires' self and mutual inductances are computed with the paddle's image at twice the loop height (garst/sizing/package.py), and cells/pa_networks.spice writes each wire with its skin-effect resistance and a K element for every coupled pair on the same edge. Each port reaches its pads through a met4 run (`package.run`), which the benches add as the kit's metal resistor with the inductance of a flat strip. The loop from the die's VDDNOM through its pads and back through VSS is 0.179 nH (`package.coupling.supply_loop_henry`). The board decouples VDDNOM and VDDh with 100 pF each. The study "Supply and package" compares the pad plans and supplies that were tried.

### Bias mirror and decoupling

The bias mirror copies M1's gate bias from a diode-connected reference of 2 fingers of 5 um. The reference current is the diode figure at 1.1 V times its width, 162 uA (`mirror.ibias_a`), so the mirror gives 1.100 V at tt. M1 is 175 times as wide as the reference (`mirror.ratio`). `mirror.m1_quiescent_a` is IBIAS times that ratio, and M1 carries more at rest, because its drain sits near 2 V. The enable switch of 10 um drops 35 mV at the reference current. The bias node needs 8.7 pF to ground for the 200 ohm gate feed to see an AC ground at f0, which the stage provides.

The on-chip VDDNOM capacitance is 60 pF (`decoupling.total_farad`), of which 20 pF sit at the gate of M2 and 40 pF at the pads behind a 5 ohm damping resistor, which damps the loop's resonance at 1.54 GHz (`decoupling.pad_resonance_hz`). Each part is drawn as an array of 25 um MIM units. The first pass's 35.10 pF, sized to resonate with its own supply loop between f0 and 2f0, is kept in `first_pass.decoupling`.

| part | key | asked (pF) | cell | array | nominal as drawn (pF) |
|---|---|---|---|---|---|
| at the gate of M2 | `decoupling.g2_farad` | 20 | decap_mim_g2 | 4 x 4 | 20.24 |
| at the pads, behind the 5 ohm damping resistor | `decoupling.vddnom_farad` | 40 | decap_mim_vddnom | 8 x 4 | 40.48 |

### Supply sequencing

Both rails ramp in 1 ms (`supply.ramp_s`), behind a regulator output resistance of 0.1 ohm (`supply.regulator_ohm`), which is the most that the sequence allows and not only the value that the benches use. With the second pass's stack, the choke and the capacitance at OUT resonate at 559 MHz, so the ramp lasts 558960 periods of that resonance. A 0.5 us ramp, the first choice, drove the charging currents of the switch wells and tubs through their junctions, up to 0.597 V forward at fs_cold_low in the study "Power sequence", where 1 ms left 0.383 V at worst over its seven corners.

| rail | power-good level (V) | lowest rail over the corners (V) | margin (V) |
|---|---|---|---|
| VDDNOM | 2.97 | 3.30 | 0.33 |
| VDDh | 3.28 | 3.69 | 0.41 |

The power-good levels are 0.9 times the nominal VDDNOM and 0.8 times the nominal VDDh of 4.1 V. VDDNOM is 3.3 V at every corner. VDDh falls to 3.69 V at the four corners that scale it by 0.9 (ss_hot_low, fs_cold_low, ss_hot_low_rclow and fs_hot_low_rclow).

The sequencer switches each rail off at 0.1 times its nominal value (`supply.off_v`, 0.33 V and 0.41 V). It runs on a clock of 32 RF cycles (`supply.clock_rf_cycles`). Its bias wait of 8192 clocks (`supply.bias_wait_clocks`, 286.5 us in `supply.bias_wait_s`) must cover the rest of VDDh's ramp after its power-good level at the highest corner, 0.273 ms (`supply.vddh_settle_s`), and twice the time in which IBIAS charges the input's 100 pF DC block and the BIAS capacitor to the bias voltage, 0.74 us by hand (`supply.bias_charge_s`). Together they need 274.2 us (`supply.bias_wait_needed_s`). The RF envelope ramps over 48 RF cycles (`supply.rf_ramp_cycles`), and the burst holds at least 64 cycles at full power (`supply.rf_burst_cycles`). The document "Power sequencer and the ramp bench" describes the sequencer, and the study "Power sequence" the choice of the ramps.

### Corners and VDDh

The second pass runs the chosen stack on the pa bench at every corner, at 4.1 V and 5 dBm, and keeps each corner's rows (`stack.corner`) and each terminal pair's largest voltage with its corner (`stack.peak_v`, `stack.peak_corner`). It stops with an error when a row fails at any corner or a run does not settle. It then sweeps the nominal VDDh from 3.1 V to 4.5 V in steps of 0.1 V (`stack.vddh_sweep`) and records the run of values around 4.1 V in which every row holds at every corner.

| result | value | corner |
|---|---|---|
| Pout at tt | 19.93 dBm | tt |
| PAE at tt | 33.6 % | tt |
| least Pout | 17.32 dBm | fs_hot_low_rclow |
| worst stress | 3.618 V | sf_cold_high |
| worst forward bias | 0.296 V | fs_hot_low_rclow |
| worst junction reverse ratio | 0.475 | sf_cold_high |
| lowest VDDh that holds | 3.6 V | fs_hot_low_rclow |
| highest VDDh that holds | 4.1 V | sf_cold_high |

The study "Stack design" gives every corner's rows, the worst pairs and junctions, and how the window is bounded.

## What the sizing leaves out

Only tt sets the first-pass widths, and the second pass replaces them. The `tub` section is the first pass's tub, the transistor's drawn extent with a 1.5 um margin for a 3500 um device. The stage schematic takes its tubs from the isolated p-well primitive instead. Every part of the drain capacitance is counted as if its far node were AC ground, which overstates the capacitance of the p-well junction and the switch.
