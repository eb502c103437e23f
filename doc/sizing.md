# Sizing, first pass

The first pass sizes the switched-cascode class-F stage at 915 MHz into 25 ohm at the typical corner, with VDDh held at the 4.0 V of the feasibility point. Its stack, pads and VDDh are then replaced by the second pass of `make sizing`, which runs the stack that the study "Stack design" chose at every corner. The first-pass figures below stay in the table's `first_pass`, `expected_peak_v` and `feasibility` sections for comparison. It gives every later step one table of device figures, widths and network values, design/pa_stage.toml, which `make sizing` writes and a test regenerates. Every figure below comes from the run of `make sizing` that wrote the committed table, and each can be read there under the key named. VDDh is provisional (`vddh.provisional = true`), because the second part of the sizing sets it from the stress and forward-bias rows at every corner.

## Device figures

Each corner of the specification gets one ngspice deck in build/sizing/CORNER, run on one thread with the kit's models found through $PDK_ROOT and $PDK. The MOSFETs come from the combined library at the corner's process, the tub junctions pw2dn and ps2dn from the kit's ngspice parasitics folder with the area and perimeter multipliers of the corner's process file. Every sweep point is fixed, and every figure is taken on one 10 um finger at L = 0.5 um and divided by its width.

| figure | key under `corner.NAME` | bias |
|---|---|---|
| on-resistance, ohm um | `n_ron_ohm_um_vgsV`, `p_ron_ohm_um_vgsV` | VGS 1.5, 2.0, 2.6, 3.0 and 3.3 V, VDS 50 mV |
| threshold voltage | `n_vth_v`, `p_vth_v` | VGS 1.0 V, VDS 0.1 V |
| Cgs, Cgd and drain junction, fF/um | `n_cgs_ff_um_…`, `n_cgd_ff_um_…`, `n_cdj_ff_um_…` | VGS 1.1 and 3.3 V, VDS 0.5, 1.0, 2.0 and 3.3 V |
| tub junctions, aF/um2 and aF/um | `pw2dn_af_um2_revV`, `pw2dn_af_um_revV`, the same for ps2dn | 0, 1, 2, 3.3, 5 and 7 V reverse, AC at 915 MHz |
| stack current, mA/um | `stack_ma_um_voutV` | four equal nfets, M1's gate at its peak drive, the cascode gates at VDDNOM, top drain 0.1 to 3.0 V |

The pfet figures use the same magnitudes with every voltage negated. Cgs and Cgd include the overlap capacitance. The drain junction is taken with the transistor primitive's own ad and pd, so it belongs to the drawn finger. At tt the nfet has 2156 ohm um and the pfet 6882 ohm um at VGS = 3.3 V. The worst corner for both is ss_hot_low (2852 and 8714 ohm um).

## Stack and power

The knee of the class-F wave is the stack's drain voltage at the peak of a half-sine current whose fundamental drives the load at the drain. The fundamental of a maximally flat third-harmonic wave is 2/sqrt(3) times (VDDh minus the knee), so the knee, the current and the fundamental are solved together from the swept stack curve (`classf.knee`).

This model is optimistic, and the feasibility point shows by how much. At 1500 um and 40 ohm it gives 20.70 dBm and a 1.26 V knee, against 19.05 dBm and about 1.5 V in the feasibility run, and 55.5 % PAE against 32.9 %. The first pass therefore aims the model at 22 dBm plus this gap of 1.65 dB (`first_pass.model_gap_db`), and scales its PAE by the same comparison.

The narrowest equal stack that reaches the target is 3500 um a device into 25 ohm at the drain. Its knee is 0.89 V, the peak drain current 0.288 A and the OUT peak 7.11 V. The extra 3 dB over the feasibility point come from three places (`power_budget_db`).

| source | change | dB |
|---|---|---|
| knee | 1500 to 3500 um, knee 1.26 to 0.89 V at 40 ohm | +1.97 |
| load at the drain | 40 to 25 ohm, so the output network no longer steps the load up | +1.19 |
| output network | efficiency 94.1 % to 90.7 %, because the drain capacitance grows to 5.35 pF | -0.16 |

| result at tt | model | expected after the feasibility gap |
|---|---|---|
| Pout | 23.70 dBm | 22.05 dBm |
| PAE | 62.3 % | 36.9 % |
| available input power | 7.99 dBm | |
| output network loss | 0.42 dB (90.7 %) | |

The gate switches follow the feasibility point in proportion: the G3-to-VDDNOM switch is as wide as the cascode (3500 um) and the other three are half of it (1750 um). The fingers are 25 um long. The gate resistance budget allows the series resistance of a gate strapped at both ends to reach 5 % of its reactance at f0, which a 27.1 um finger meets and a finger contacted at one end meets only up to 13.5 um. Each stack device then has 140 fingers, 560 in the stack, and the switches add 350 more. That is past the 800 finger devices of the trial netlist whose transient took 2.5 minutes, so the post-layout run time must be checked against its 2 CPU-minute budget when the stage exists.

## Expected pair peaks

The table records, for each terminal pair of M1 to M4 and the four switches, the larger voltage of two states (`expected_peak_v`). At the trough the stack carries its peak current, the knee is shared evenly over the four devices and the cascode gates sit at VDDNOM. At the OUT peak M1's drain is at the 3.142 V of the feasibility run, the rest of the swing is shared evenly over M2, M3 and M4, and each switched gate follows its drain. The worst pair is M1 gate to drain at 3.53 V, set by M1's gate swing of 1.49 V, which was chosen to keep that pair 0.1 V inside 3.63 V. These are estimates of an evenly shared swing, which the plan's naive stack does not reach, and the second part of the sizing replaces them with simulated peaks.

## Networks, pads and bond wires

The output network presents 25.0 ohm at the drain at f0 with 5.35 pF of drain capacitance tuned out, 0.28 ohm at 2f0 and 520 ohm at 3f0 (`network_report.fN_drain_ohm`). Looking into the network alone, without the drain capacitance, it shows 15.7 + j12.1 ohm at f0 and 0.23 + j10.8 ohm at 3f0, the inductance that resonates with the drain capacitance. An ngspice AC run of the written subcircuit gives the same three impedances (tests/test_networks.py).

| element | value | loss resistance |
|---|---|---|
| OUT bond wires, 2 in parallel | 1 nH each | 0.133 ohm each |
| OUT pads, 2 | 0.178 pF each | |
| choke from VDDh | 22 nH | 2.53 ohm |
| 2f0 trap to ground | 0.513 nH and 7.94 pF in series | 0.059 and 0.073 ohm |
| 3f0 tank in series | 2.2 nH parallel 1.528 pF | 0.253 and 0.379 ohm |
| series match element | 0.987 nH | 0.114 ohm |
| shunt match element | 12.5 pF | 0.046 ohm |
| DC block | 100 pF | 0.006 ohm |

Every inductor has a Q of 50 and every capacitor a Q of 300 at f0, as in the paper "A High Voltage Swing 1.9 GHz PA in Standard CMOS" (section VI.A), held by a fixed series resistor. The trap and the match are solved for the conditions at f0, 2f0 and 3f0, and the match orientation (series element first) is the one of the two that gives the higher efficiency. The trap inductor of 0.51 nH is near what a board trace adds by itself, so the trap will need a second look when the board is drawn.

The input network is an L-match from the 50 ohm source to the gate of M1, with a 100 pF coupling capacitor so that the gate keeps its on-chip bias. The gate is modelled as its capacitance at bias (5.43 pF, with the gate to drain part doubled) in parallel with a 200 ohm bias feed resistor, which sets the real part and must be built into the bias mirror. The network shows 50.0 ohm at f0 and passes 88.3 % of the available power to the gate.

Each pad is 80 um square with metal 1 at the bottom, 0.178 pF from the kit's Magic extraction figures (25.78 aF/um2 and 40.57 aF/um). Each bond wire is 1 mm of 25 um gold, 1 nH with 0.133 ohm from the skin depth at 915 MHz. The first pass gave OUT 2 wires, VSS 4 (down-bonds) and VDDNOM 2, and the second pass raises VSS to 16 and VDDNOM to 4, because the stress row is set by the ripple between the die's VDDNOM and VSS. The board decouples VDDNOM and VDDh with 100 pF each. The mutual inductance between wires is not modelled, and RFIN has no pad or bond wire in this pass.

## Bias mirror and decoupling

The bias mirror copies M1's gate bias from a diode-connected reference of 2 fingers of 5 um. The reference current is the diode figure at 1.1 V times its width, 162 uA (`mirror.ibias_a`), so the mirror gives 1.100 V at tt and M1, 350 times as wide, carries about 57 mA at rest. The enable switch of 10 um drops 35 mV at that current. The bias node needs 8.7 pF to ground for the 200 ohm gate feed to see an AC ground at f0, which the stage provides.

The on-chip VDDNOM capacitance is chosen so that it resonates with the two VDDNOM bond wires (0.5 nH) at 1.29 GHz, the geometric mean of f0 and 2f0, which needs 30.3 pF (`decoupling.total_farad`). Two thirds of it (20.2 pF) sits at the gate of M2 and the rest at the pads. With the board side of the wires held at AC ground, as the benches' VDDNOM source holds it, M2's gate to drain and gate to source capacitance leave 0.29 V of ripple on G2 at f0, from the swings of its drain (2.0 V) and source (1.5 V) in the first-pass states. That is a large share of M2's gate drive, and the capacitance that would cut it much further (about 300 pF) does not fit on the die, so the second part of the sizing must take the ripple into the stack's stress and forward rows.

## Supply sequencing

Both rails ramp in 0.5 us. With the second pass's stack the choke and the capacitance at OUT resonate at 559 MHz, so the ramp lasts 279 periods of that resonance. The power-good levels are 2.97 V for VDDNOM and 3.28 V for VDDh (0.8 times the nominal 4.1 V), 0.33 V and 0.41 V below the lowest corner rail (VDDNOM is 3.3 V at every corner, and VDDh falls to 3.69 V at ss_hot_low). The second pass writes these figures again for its own VDDh and output network.

## What the first pass leaves out

Only tt sets the first-pass widths, and the second pass replaces them. The tub is the transistor's drawn extent with a 1.5 um margin, until the isolated p-well primitive reports its own. Every part of the drain capacitance is counted as if its far node were AC ground, which overstates the capacitance of the p-well junction and the switch.
