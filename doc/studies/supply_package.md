# Supply and package

The stage sits in a QFN whose exposed paddle is the board's ground. VSS has 16 down-bonds of 0.6 mm to the paddle, VDDNOM has 4 wires of 1.0 mm to its lead, OUT has 2, and RFIN, IBIAS and BIAS_EN have one each. The VSS and VDDNOM pads share the south edge, and the four VDDNOM pads are spread among the VSS pads (order VSS VSS VDDNOM VSS VSS VSS VDDNOM VSS VSS VSS VSS VDDNOM VSS VSS VSS VDDNOM VSS VSS VSS VSS), so that neighbouring wires carry opposite currents. On the die, VSS reaches its pads through a met4 run 100 um long and 1000 um wide, and VDDNOM through one 100 um long and 400 um wide. The on-chip VDDNOM capacitance is 60 pF: 20 pF at the gate of M2 (decap_mim_g2) and 40 pF at the pads behind a 5 ohm poly resistor (decap_mim_vddnom and res_po_w16_l1p65). With that supply every steady-state row holds at all seven corners, with 57 mV of stress margin at worst.

The bond wires are modelled with their mutual inductance (garst/sizing/package.py): partial self and mutual inductances of parallel filaments with the paddle's image at twice the loop height, so that neighbouring down-bonds couple at k = 0.34 and neighbouring lead wires at 0.39. The runs are kit metal resistors (sky130_fd_pr__res_generic_m4) with the inductance of a flat strip. The pads carry 0.178 pF each to VSS, IBIAS and BIAS_EN included. Every figure here is a schematic run of the `pa` bench at 45 cycles, the last 8 measured, with VDDh 4.1 V nominal and 5 dBm of available input power.

## Rows at every corner

These are the figures of the second pass of `make sizing` (table section `stack.corner`).

| corner | Pout (dBm) | PAE (%) | stress (V) | forward (V) | reverse ratio | swing ratio |
|---|---|---|---|---|---|---|
| tt | 19.93 | 33.6 | 3.523 | 0.187 | 0.409 | 1.94 |
| ss_hot_low | 17.99 | 26.8 | 3.495 | 0.219 | 0.363 | 1.66 |
| ss_cold_high | 21.66 | 39.1 | 3.573 | 0.166 | 0.452 | 2.20 |
| ff_cold_high | 21.32 | 37.8 | 3.537 | 0.204 | 0.456 | 2.18 |
| ff_hot_high | 18.90 | 26.5 | 3.480 | 0.138 | 0.397 | 1.99 |
| fs_cold_low | 19.78 | 35.8 | 3.492 | 0.278 | 0.391 | 1.85 |
| ss_hot_low_rclow | 17.62 | 25.9 | 3.461 | 0.250 | 0.361 | 1.64 |

The worst pair at every corner is VDDNOM to VSS across the decoupling at the gate of M2. The VDDh window is 3.5 V to 4.4 V. Its floor is Pout at ss_hot_low_rclow (16.27 dBm at 3.5 V, 15.98 dBm at 3.4 V), and its ceiling is the gate of the G3-to-VDDNOM switch at ff_cold_high (3.614 V at 4.4 V, 3.722 V at 4.5 V).

The aims of 3.45 V of stress and 19 dBm of Pout at every corner are not met. The least stress margin is 57 mV at ss_cold_high, and Pout is under 19 dBm at ss_hot_low, ff_hot_high and ss_hot_low_rclow, where VDDh is 0.9 times nominal or the devices are hot. The rows themselves (pout_tt 18 dBm, pout 16 dBm, stress 3.63 V) hold.

## The starting point

The committed stack of the previous step, run on the coupled model with on-chip runs of 300 um by 20 um for VSS and VDDNOM, 30 pF of decoupling (20 pF at M2, 10 pF behind 2 ohm) and the VSS and VDDNOM pads in two blocks, fails every stress row and three Pout rows.

| corner | Pout (dBm) | PAE (%) | stress (V) | worst pair |
|---|---|---|---|---|
| tt | 17.57 | 24.0 | 3.967 | VDDNOM decoupling |
| ss_hot_low | 15.93 | 19.2 | 3.778 | VDDNOM decoupling |
| ss_cold_high | 19.24 | 29.1 | 4.047 | VDDNOM decoupling |
| ff_cold_high | 18.94 | 27.4 | 4.016 | inverter pfet of the mirror |
| ff_hot_high | 16.63 | 18.5 | 3.864 | VDDNOM decoupling |
| fs_cold_low | 17.40 | 25.6 | 4.042 | inverter pfet of the mirror |
| ss_hot_low_rclow | 15.31 | 17.5 | 3.849 | VDDNOM decoupling |

The 20 um runs are the main cause. Each adds 0.23 nH and 0.69 ohm, so that the loop from the die's VDDNOM through the pads and back through VSS was 0.735 nH, which with 30 pF resonates at 1.07 GHz, 17 % above f0. The 16 coupled VSS down-bonds act as 46 pH, against 22 pH without coupling.

## Options

Each row below is one run of `.venv/bin/python -m garst.sizing.stack` at the seven corners on the committed table, with the options given. The stress and Pout columns give the worst corner.

| option | command options | worst stress (V) | at | least Pout (dBm) | Pout at tt (dBm) |
|---|---|---|---|---|---|
| starting point | see below (START) | 4.048 | ss_cold_high | 15.30 | 17.57 |
| chosen runs, starting decoupling | `--set decoupling.vddnom_farad=10e-12 --set stack.decoupling_damping_ohm=2.0` | 3.617 | fs_cold_low | 17.51 | 19.87 |
| chosen runs and decoupling, pads in two blocks | `--redesign '{"supply_order":["VSS","VSS","VSS","VSS","VSS","VSS","VSS","VSS","VDDNOM","VDDNOM","VDDNOM","VDDNOM","VSS","VSS","VSS","VSS","VSS","VSS","VSS","VSS"]}'` | 3.581 | ss_cold_high | 17.43 | 19.75 |
| 10 ohm feed from the VDDNOM pads | two-block pads, `--set stack.vddnom_feed_ohm=10.0` | 3.968 | ff_cold_high | 16.59 | 19.29 |
| 30 ohm feed | two-block pads, `--set stack.vddnom_feed_ohm=30.0` | 3.899 | ff_cold_high | 16.56 | 19.26 |
| G3's hold capacitors to VSS | two-block pads, `--set stack.g3_hold_to='"VSS"'` | 6.534 | ff_cold_high | 17.50 | 19.87 |
| 8 VDDNOM wires | two-block pads, `--redesign '{"vddnom_wires":8}'` | 3.506 | ss_cold_high | 17.52 | 19.84 |
| 20 pF at the pads | two-block pads, `--set decoupling.vddnom_farad=20e-12` | 3.598 | ss_cold_high | 17.48 | 19.79 |
| 80 pF at the pads | two-block pads, `--set decoupling.vddnom_farad=80e-12` | 3.560 | ss_cold_high | 17.42 | 19.76 |
| 2 ohm damping | two-block pads, `--set stack.decoupling_damping_ohm=2.0` | 3.635 | ss_cold_high | 17.39 | 19.67 |
| 10 ohm damping | two-block pads, `--set stack.decoupling_damping_ohm=10.0` | 3.608 | ff_cold_high | 17.45 | 19.76 |
| pads alternating (chosen) | `--redesign '{"supply_order":["VSS","VSS","VDDNOM","VSS","VSS","VSS","VDDNOM","VSS","VSS","VSS","VSS","VDDNOM","VSS","VSS","VSS","VDDNOM","VSS","VSS","VSS","VSS"]}'` on the two-block table | 3.470 | ss_cold_high | 17.55 | 19.90 |
| chosen, from `make sizing` | none | 3.573 | ss_cold_high | 17.62 | 19.93 |

START is `--set package.run.VSS.length_um=300 --set package.run.VSS.width_um=20 --set package.run.VDDNOM.length_um=300 --set package.run.VDDNOM.width_um=20 --set package.run.OUT.length_um=200 --set package.run.OUT.width_um=30 --set package.run.RFIN.length_um=200 --set package.run.RFIN.width_um=10 --set decoupling.vddnom_farad=10e-12 --set stack.decoupling_damping_ohm=2.0`. The option rows marked "two-block pads" were run on the table of the design with the pads in two blocks, which the chosen table replaced. The rows that use `--redesign` redesign the networks for the table's VDDh (4.1 V) while `make sizing` does it at 4.0 V, and that alone moved the worst stress of the chosen pad order from 3.470 V to 3.573 V. This sensitivity of the supply ripple to the output match was not studied further.

The feed resistor between the VDDNOM pads and the die's VDDNOM makes the ripple worse at every value tried. With the feed, the stack's RF current into VDDNOM returns only through the die's own 20 pF, where without it the low impedance of the wires shares it. Tying G3's hold capacitors to VSS puts G3's 5 V to 6.5 V across MIM capacitors, which breaks the stress row on the capacitors themselves. More VDDNOM wires and alternating pads both lower the loop inductance, because neighbouring wires with opposite currents cancel part of each other's field, and the alternating order needs no more pads. The pad-side capacitance behind its damping resistor is a snubber for the loop's resonance. 40 pF behind 5 ohm was the best of the grid of 20, 40 and 60 pF with 2, 3 and 5 ohm that was run on the run geometry of the trials (`--set decoupling.vddnom_farad=...`, `--set stack.decoupling_damping_ohm=...`), with 3.573 V at worst against 3.610 V for 20 pF behind 2 ohm.

## Ripple between the die's supplies

The stress of the decoupling pair is the peak of |V(VDDNOM) - V(VSS)| on the die, 3.3 V plus the ripple. At the starting point it peaks at 4.048 V at ss_cold_high, a ripple of 0.75 V. With the chosen supply it peaks at 3.573 V, a ripple of 0.27 V.

## Added elements

| element | cell | area (um2) |
|---|---|---|
| 30 pF more MIM capacitance at the pads | decap_mim_vddnom, from 4 x 2 to 8 x 4 units of 25 um | 22018, from 5666 |
| damping resistor, 5 ohm | res_po_w16_l1p65 | 59.6 |

The on-chip runs are layout plans, checked against the drawn ports when the stage is laid out. A VSS run 1000 um wide is a met4 plane from the pad row to the stage.

## What was not run

The package model treats wires as straight filaments at a mean height over an infinite plane, and wires on different edges as uncoupled. The runs are single lumped strips, not coupled to the wires or to each other. The skin-effect resistance at f0 is used at DC too. The contact and head resistance of the poly resistors is not in the kit's model. No layout or extraction of the supply was run.
