# Stack design

The stage's stack is four nfet_g5v0d10v5 devices of 1750 um (70 fingers of 25 um), M2 to M4 each in its own isolated p-well with the deep n-well on its own drain. The gate of M3 is switched between VDDNOM and D3 and the gate of M4 between G3 and OUT, by pfet switches whose n-wells sit on the gate they drive (the plan's drive). Nominal VDDh is 4.1 V, inside a window of 3.5 V to 4.3 V in which every steady-state row holds at all seven corners of the specification. Every figure in this study is a schematic run of the `pa` bench (45 cycles from the DC operating point, the last 8 measured), with the tub, well and body junctions, the pads and bond wires and the off-chip networks of the sizing table. The sizing's second pass (`make sizing`) and `python -m garst.sizing.stack` make these runs, and `signoff run signoff/pa_stage.toml` repeats the nominal ones.

## The chosen stack

| quantity | value |
|---|---|
| M1 to M4 | 1750 um each, L 0.5 um, 25 um fingers |
| G3-to-VDDNOM switch (gate on D3) | 1750 um |
| G3-to-D3 switch (gate on VDDNOM) | 875 um |
| G4-to-G3 switch (gate on OUT), G4-to-OUT switch (gate on G3) | 1750 um each |
| switch n-wells | one n-well under both switches of a gate, on that gate (3502 um2, 237 um) |
| capacitors at the switched gates | 1.0 pF from OUT to G4, 3.8 pF from G3 to VDDNOM, 2.5 pF from G4 to G3 (cap_mim_m3_1) |
| load seen at the drain at f0 | 35 ohm |
| M1 gate bias | 1.1 V from the mirror, 200 ohm feed |
| nominal available input power | 5 dBm |
| bond wires | 2 on OUT, 16 VSS down-bonds, 4 on VDDNOM |
| on-chip VDDNOM capacitance | 30.3 pF, the pad-side third behind a poly resistor of about 2 ohm |
| VDDh | 4.1 V nominal, window 3.5 V to 4.3 V |

## Rows at every corner

These are the figures of the second pass of `make sizing` at the nominal point (table section `stack.corner`), and the same figures come out of `signoff run signoff/pa_stage.toml` on the committed schematic. The reverse ratio is the largest reverse voltage of a tub or well diode over the breakdown voltage of its model, which the stretch row junction_reverse prints and a goal of `signoff run` holds to 0.8.

| corner | VDDh (V) | Pout (dBm) | PAE (%) | drain efficiency (%) | OUT peak (V) | stress (V) | worst pair | forward (V) | worst junction | reverse ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.10 | 19.90 | 32.8 | 34.2 | 6.56 | 3.510 | VDDNOM decoupling | 0.180 | VDDNOM p+ of the G3-to-VDDNOM switch | 0.406 |
| ss_hot_low | 3.69 | 17.98 | 26.3 | 28.4 | 5.59 | 3.494 | VDDNOM decoupling | 0.227 | VDDNOM p+ of the G3-to-VDDNOM switch | 0.361 |
| ss_cold_high | 4.51 | 21.61 | 38.1 | 38.4 | 7.42 | 3.544 | VDDNOM decoupling | 0.181 | D3 p+ of the G3-to-D3 switch | 0.445 |
| ff_cold_high | 4.51 | 21.26 | 36.5 | 37.2 | 7.39 | 3.581 | VDDNOM decoupling | 0.207 | drain junction of M4 | 0.455 |
| ff_hot_high | 4.51 | 18.81 | 25.5 | 26.6 | 6.62 | 3.549 | VDDNOM decoupling | 0.118 | G3 p+ of the G4-to-G3 switch | 0.398 |
| fs_cold_low | 3.69 | 19.74 | 35.0 | 37.6 | 6.19 | 3.626 | VDDNOM decoupling | 0.281 | VDDNOM p+ of the G3-to-VDDNOM switch | 0.394 |
| ss_hot_low_rclow | 3.69 | 17.54 | 25.2 | 27.6 | 5.47 | 3.510 | VDDNOM decoupling | 0.230 | VDDNOM p+ of the G3-to-VDDNOM switch | 0.359 |

The margins are 1.90 dB of Pout over the 18 dBm of pout_tt, 1.54 dB over the 16 dBm of pout (at ss_hot_low_rclow), 17.8 points of PAE at tt, 4.2 mV of stress (at fs_cold_low), 0.119 V of forward bias (at fs_cold_low) and 0.345 of reverse ratio (at ff_cold_high, the switch n-well of G4 at 7.67 V against the 16.848 V of ps2nw). The swing ratio is 1.99 at tt, short of the 2.2 of the swing stretch row. fs_cold_low and ss_hot_low_rclow joined the corners of the specification after a crossing run found the worst stress and the least Pout there, and they are now the corners that set those two margins.

The worst pair at every corner is the VDDNOM to VSS voltage across the decoupling arrays. VDDNOM is 3.3 V, so the 3.63 V limit leaves 0.33 V for the ripple between the die's VDDNOM and VSS, and that ripple, not the stack, sets the stress row inside the window.

## Start point

The feasibility point of the plan was rebuilt on the project's bench: 1500 um devices, switches of 1500 um and 750 um, 1 pF from OUT to G4, a network for 40 ohm at the drain, one OUT bond wire, VDDh 4.0 V, no capacitance at G3 and G4, and an available input power of 4 dBm, which gives the plan's Pout at tt. The plan's run had ideal VDDNOM and VDDh, so the project's bench was run once with 40 VSS and 40 VDDNOM bond wires in parallel, which comes close to ideal, and once with the first pass's 4 VSS and 2 VDDNOM wires (`python -m garst.sizing.stack --redesign ... --vddh 4.0 --input-dbm 4`).

| corner | plan Pout (dBm) | project, near-ideal supplies | project, 4 VSS and 2 VDDNOM wires | plan stress (V) | project, near-ideal | plan forward (V) | project, near-ideal |
|---|---|---|---|---|---|---|---|
| tt | 19.05 | 18.99 | 16.74 | 3.142 | 3.390 | 0.192 | 0.491 |
| ss_hot_low | 16.61 | 16.90 | 12.49 | 3.034 | 3.338 | 0.241 | 0.608 |
| ss_cold_high | 20.05 | 20.85 | 16.75 | 3.242 | 3.830 | 0.152 | 0.472 |
| ff_cold_high | 20.77 | 20.54 | 18.94 | 3.254 | 3.787 | 0.159 | 0.451 |
| ff_hot_high | 18.68 | 17.38 | 16.14 | 3.136 | 3.349 | 0.208 | 0.385 |

Pout differs by more than 0.5 dB at ss_cold_high (+0.80 dB) and ff_hot_high (-1.30 dB). The plan's run does not state its input power or input network, and the project's L-match is designed for the gate at tt, so the drive moves with the gate capacitance over the corners in a way the plan's run may not have. Stress is 0.21 V to 0.59 V higher. At tt and the hot corners the worst pair is the VDDNOM decoupling, because even 40 wires leave some ripple, and at the cold high corners it is the gate of the G3-to-VDDNOM switch, because OUT peaks higher here (7.24 V against 7.10 V at ss_cold_high). The forward bias is 0.18 V to 0.37 V higher, always on the VDDNOM p+ junction of the G3-to-VDDNOM switch, so G3 falls further below VDDNOM on the falling edge than in the plan's run. The plan's deck is not part of the project, so the cause of that difference was not found. Capacitance from G3 to VDDNOM removes it (below).

With the first pass's pads the same stack loses 2.2 dB to 4.4 dB and its stress rises to 3.88 V to 4.64 V, on the VDDNOM decoupling and on the mirror's inverter, which also sits between VDDNOM and VSS. The VSS bond wires carry the whole RF return current of the stage, and four of them bounce the die's VSS by more than 0.6 V, which the decoupling then puts between VDDNOM and VSS. This is the largest single finding of the study.

## Pads and decoupling

Sixteen VSS down-bonds and four VDDNOM wires leave the chosen stack 0.16 dB to 0.28 dB of Pout and 0.11 V to 0.18 V of stress away from the same stack with 40 wires of each (`--redesign '{"vss_wires":40,"vddnom_wires":40}'`). With four VDDNOM wires (0.25 nH) the 30.3 pF of the first pass resonates at 1.83 GHz, right at 2f0. A poly resistor of about 2 ohm in series with the pad-side array (10.1 pF) damps that resonance. Without it the worst stress at 4.1 V is 3.585 V instead of 3.581 V, but the ceiling of VDDh falls from 4.3 V to 4.2 V (3.643 V at 4.3 V, ff_cold_high), so the resistor stays. Doubling the capacitance to 60 pF, which moves the resonance to 1.29 GHz, raised the stress to between 3.59 V and 3.84 V over the corners in the search and left ff_cold_high unsettled, because the high-Q tank then rings for longer than the run.

## Gate drive

Three drives were run on the chosen stack at 4.1 V and 5 dBm (`python -m garst.sizing.stack --set stack.drive=...`).

| corner | plan: Pout, OUT peak | plan: worst pair | plan: worst junction | G4-to-OUT switch gated from D3: Pout, OUT peak | worst pair | worst junction | no drain-side switches: Pout, OUT peak | worst pair | worst junction |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19.91, 6.57 | 3.510 V, VDDNOM decoupling | 0.181 V, SA3 VDDNOM p+ | 16.91, 5.70 | 3.517 V, VDDNOM decoupling | 0.943 V, SA4 G3 p+ | 20.32, 6.73 | 3.532 V, VDDNOM decoupling | 0.207 V, M4 drain |
| ss_hot_low | 17.99, 5.60 | 3.493 V, VDDNOM decoupling | 0.228 V, SA3 VDDNOM p+ | 14.15, 4.85 | 3.466 V, VDDNOM decoupling | 0.876 V, SA4 G3 p+ | 18.35, 5.67 | 3.482 V, VDDNOM decoupling | 0.160 V, SA3 VDDNOM p+ |
| ss_cold_high | 21.62, 7.42 | 3.544 V, VDDNOM decoupling | 0.178 V, SB3 D3 p+ | 18.94, 6.76 | 3.515 V, VDDNOM decoupling | 0.973 V, SA4 G3 p+ | 22.09, 7.77 | 3.882 V, SA3 gate to VDDNOM | 0.298 V, M4 drain |
| ff_cold_high | 21.27, 7.39 | 3.581 V, VDDNOM decoupling | 0.204 V, M4 drain | 18.85, 6.73 | 3.649 V, VDDNOM decoupling | 0.914 V, SA4 G3 p+ | no convergence | | |
| ff_hot_high | 18.83, 6.61 | 3.547 V, VDDNOM decoupling | 0.111 V, SA4 G3 p+ | 16.75, 6.06 | 3.551 V, VDDNOM decoupling | 0.589 V, SA4 G3 p+ | 19.18, 6.95 | 3.593 V, VDDNOM decoupling | 0.309 V, M4 drain |

The plan's drive is chosen. Gating the G4-to-OUT switch from D3 turns it on at the bottom of the swing against the G4-to-G3 switch, so the G3 junction of that switch goes 0.59 V to 0.97 V forward and Pout drops by 2.4 dB to 3.8 dB, as the plan's feasibility runs found. Without the drain-side switches the gates are lifted by the devices' own capacitance only. That gives 0.35 dB to 0.47 dB more Pout, but the gate of the G3-to-VDDNOM switch reaches 3.88 V against VDDNOM at ss_cold_high, ngspice found no solution at ff_cold_high (time step too small at VSS), and the runs at ss_hot_low and ff_hot_high do not settle within 0.05 dB, so at this swing the switches buy the stress margin of the high-VDDh corners and a clean settle.

The capacitance at the switched gates was chosen by random search (fixed seeds, about 150 points, each at all five corners) over the device widths, the drain load, the switch widths, the capacitance at G3 and G4, VDDh, the input power and the pads. Capacitance from G3 to VDDNOM holds G3 up on the falling edge, before the G3-to-VDDNOM switch turns on, which brought the worst forward bias at tt from 0.491 V to 0.260 V in the rebuilt feasibility point with near-ideal supplies (2.5 pF). Capacitance from G4 to G3 keeps the G3 junction of the G4-to-G3 switch in check at ff_hot_high, which otherwise reached 0.53 V.

## Ceiling and VDDh

A sweep of nominal VDDh in steps of 0.1 V at all seven corners (second pass of `make sizing`, table section `stack.vddh_sweep`) gives the window.

| nominal VDDh (V) | worst stress (V) | at | worst forward (V) | least Pout (dBm) | at | rows |
|---|---|---|---|---|---|---|
| 3.1 | 3.632 | ff_cold_high, VDDNOM decoupling | 0.323 | 14.97 | ss_hot_low_rclow | fail |
| 3.3 | 3.619 | fs_cold_low, VDDNOM decoupling | 0.323 | 15.66 | ss_hot_low_rclow | fail |
| 3.4 | 3.622 | fs_cold_low, VDDNOM decoupling | 0.319 | 15.96 | ss_hot_low_rclow | fail |
| 3.5 | 3.624 | fs_cold_low, VDDNOM decoupling | 0.313 | 16.24 | ss_hot_low_rclow | hold |
| 3.8 | 3.626 | fs_cold_low, VDDNOM decoupling | 0.297 | 16.96 | ss_hot_low_rclow | hold |
| 3.9 | 3.626 | fs_cold_low, VDDNOM decoupling | 0.292 | 17.17 | ss_hot_low_rclow | hold |
| 4.1 | 3.626 | fs_cold_low, VDDNOM decoupling | 0.281 | 17.54 | ss_hot_low_rclow | hold |
| 4.3 | 3.629 | ff_cold_high, gate of the G3-to-VDDNOM switch | 0.267 | 17.86 | ss_hot_low_rclow | hold |
| 4.4 | 3.742 | ff_cold_high, gate of the G3-to-VDDNOM switch | 0.279 | 18.00 | ss_hot_low_rclow | fail |

The floor is Pout at ss_hot_low_rclow, where VDDh is 0.9 times nominal and the low resistor and capacitor corner adds to the slow devices' loss. It rose from 3.3 V to 3.5 V when that corner joined the specification. The ceiling is the gate of the G3-to-VDDNOM switch at ff_cold_high, whose voltage to its VDDNOM side is D3 minus VDDNOM. Gating that switch from D2 instead of D3 removes its own limit, but the G3-to-D3 switch, whose gate is VDDNOM, sees the same D3 minus VDDNOM from gate to channel and reaches 3.694 V at 4.4 V (`--set stack.sa3_gate="D2" --vddh 4.3 4.4`, run at five corners before the specification had seven). The ceiling therefore stays at 4.3 V with either gate node, and moving it needs a gate node for the G3-to-D3 switch that rises with D3, which was not tried. Between the two bounds the worst stress stays within 5 mV of 3.63 V at fs_cold_low whatever VDDh is, because it is the ripple between the die's supplies and not the stack. At the ceiling the tt OUT peak is 6.82 V, 0.44 V short of the 7.26 V of the swing stretch row.

Every point of the sweep settles. The earlier settling test scored each supply's mean current in dB, and at 3.8 V and 3.9 V it marked ff_cold_high unsettled because VDDNOM's mean current there is close to zero (-265 uA moving by 0.060 dB, and +57 uA moving by 0.277 dB, over 16 cycles). The test now judges each supply by the change of its mean power against the total DC power of the measured window, and the same runs move VDDNOM by 0.002 % of the total (the limit is 1.16 %, which is 0.05 dB of the total), with Pout moving by 0.003 dB. The two unsettled points were an artefact of the test. 4.1 V leaves 0.2 V to the ceiling and 0.6 V to the floor.

## Input power

At 4.1 V every row holds at all seven corners with the input power 1 dB below its nominal 5 dBm (`python -m garst.sizing.stack --input-dbm 4`), with the least Pout 16.98 dBm at ss_hot_low_rclow and the worst stress 3.599 V at fs_cold_low. 1 dB above it (`--input-dbm 6`) the stress row fails at fs_cold_low with 3.645 V on the VDDNOM decoupling, while every run settles. At five corners, before fs_cold_low joined the specification, 6 dBm still held (3.618 V at ff_cold_high), so the new corner leaves no drive margin above 5 dBm.

## Fault

The planted fault gate_switch_removed leaves out both gate switches of M3 and ties G3 to VDDNOM in the netlist writer. `signoff run` catches it on stress/schematic: 4.187 V at ss_cold_high, with three of the seven corners over 3.63 V.

## What was not run

The study covers the schematic only. No layout, extraction or gate-resistance annotation was run, so the pad and decoupling figures have no wiring resistance of their own. The ramp and the sequencer do not exist yet. The random search is a score, not a gate, and its points outside the ones in the tables above were not kept. The third-harmonic and fifth-harmonic figures were printed but not studied. A gate node for the G3-to-D3 switch that would move the ceiling was not tried. The random search and the trial of the D2 gate node ran at the five corners that the specification had then, and were not repeated at seven. The bond wires are modelled as uncoupled inductors, and the runs from the stage's ports to its pads are left out, so every figure here is optimistic about the ripple between the die's supplies.
