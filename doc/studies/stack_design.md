# Stack design

The stage's stack is four nfet_g5v0d10v5 devices of 1750 um (70 fingers of 25 um), M2 to M4 each in its own isolated p-well with the deep n-well on its own drain. The gate of M3 is switched between VDDNOM and D3 and the gate of M4 between G3 and OUT, by pfet switches whose n-wells sit on the gate they drive (the plan's drive). Nominal VDDh is 4.1 V, inside a window of 3.5 V to 4.3 V in which every steady-state row holds at all seven corners of the specification. Every figure in this study is a schematic run of the `pa` bench (45 cycles from the DC operating point, the last 8 measured), with the tub, well and body junctions, the pads and bond wires and the off-chip networks of the sizing table. The sizing's second pass (`make sizing`) and `.venv/bin/python -m garst.sizing.stack` make these runs, and `signoff run signoff/pa_stage.toml` repeats the nominal ones. Each table below names the command that makes it, and the section "Commands" gives the options.

Every figure in this study was made with the bond wires as uncoupled inductors and without the runs from the stage's ports to its pads. The study "Supply and package" adds both, changes the pads, the runs and the decoupling, and gives the figures of the stage as it is now. The stack, its drive and VDDh chosen here are unchanged.

## The chosen stack

| quantity | value |
|---|---|
| width of M1 to M4 | 1750 um each |
| gate length | 0.5 um |
| finger | 25 um |
| G3-to-VDDNOM switch (gate on D3) | 1750 um |
| G3-to-D3 switch (gate on VDDNOM) | 875 um |
| G4-to-G3 switch (gate on OUT) | 1750 um |
| G4-to-OUT switch (gate on G3) | 1750 um |
| n-well under both switches of a gate, on that gate, area | 3502 um2 |
| the same n-well, perimeter | 237 um |
| capacitor from OUT to G4 (cap_mim_m3_1) | 1.0 pF |
| capacitor from G3 to VDDNOM | 3.8 pF |
| capacitor from G4 to G3 | 2.5 pF |
| load seen at the drain at f0 | 35 ohm |
| M1 gate bias from the mirror | 1.1 V |
| M1 gate feed resistor | 200 ohm |
| nominal available input power | 5 dBm |
| OUT bond wires | 2 |
| VSS down-bonds | 16 |
| VDDNOM bond wires | 4 |
| on-chip VDDNOM capacitance at the gate of M2 (decap_mim_g2) | 20 pF |
| on-chip VDDNOM capacitance at the pads (decap_mim_vddnom) | 10 pF |
| poly resistor in series with the pad-side capacitance | 2 ohm |
| nominal VDDh | 4.1 V |
| lowest VDDh of the window | 3.5 V |
| highest VDDh of the window | 4.3 V |

The capacitances are the sizing table's figures. The arrays drawn for them hold 20.24 pF and 10.12 pF at the nominal corner, as the study "MIM decoupling capacitance" gives.

## Rows at every corner

These are the figures of the second pass of `make sizing` at the nominal point (table section `stack.corner`), and the same figures come out of `signoff run signoff/pa_stage.toml` on the committed schematic. `.venv/bin/python -m garst.sizing.stack` without options runs the committed table at every corner and prints the same figures. The reverse ratio is the largest reverse voltage of a tub or well diode over the breakdown voltage of its model, which the stretch row junction_reverse prints and a goal of `signoff run` holds to 0.8.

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

The feasibility point of the plan was rebuilt on the project's bench with the following values.

| quantity | value |
|---|---|
| width of M1 to M4 | 1500 um |
| G3-to-VDDNOM switch | 1500 um |
| other three switches | 750 um each |
| capacitor from OUT to G4 | 1 pF |
| capacitance at G3 and G4 | none |
| load seen at the drain at f0 | 40 ohm |
| OUT bond wires | 1 |
| damping resistor of the decoupling | none |
| VDDh | 4.0 V |
| available input power | 4 dBm, which gives the plan's Pout at tt |

The plan's run had ideal VDDNOM and VDDh. The project's bench was therefore run once with 40 VSS and 40 VDDNOM bond wires in parallel, which comes close to ideal, and once with the first pass's 4 VSS and 2 VDDNOM wires. The project's figures below come from these two commands at the five corners that the specification had when the plan was compared.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/start_ideal --corner tt --corner ss_hot_low --corner ss_cold_high --corner ff_cold_high --corner ff_hot_high --redesign '{"width":1500,"drain_ohm":40,"out_wires":1,"vss_wires":40,"vddnom_wires":40,"switch_ratios":{"SA3":1.0,"SB3":0.5,"SA4":0.5,"SB4":0.5}}' --set stack.g3_hold_units=0 --set stack.g4_hold_units=0 --set stack.decoupling_damping_ohm=0 --vddh 4.0 --input-dbm 4
.venv/bin/python -m garst.sizing.stack --runs build/stack/start_first_pass --corner tt --corner ss_hot_low --corner ss_cold_high --corner ff_cold_high --corner ff_hot_high --redesign '{"width":1500,"drain_ohm":40,"out_wires":1,"vss_wires":4,"vddnom_wires":2,"switch_ratios":{"SA3":1.0,"SB3":0.5,"SA4":0.5,"SB4":0.5}}' --set stack.g3_hold_units=0 --set stack.g4_hold_units=0 --set stack.decoupling_damping_ohm=0 --vddh 4.0 --input-dbm 4
```

| corner | plan Pout (dBm) | project, near-ideal supplies (dBm) | project, 4 VSS and 2 VDDNOM wires (dBm) | plan stress (V) | project, near-ideal (V) | plan forward (V) | project, near-ideal (V) |
|---|---|---|---|---|---|---|---|
| tt | 19.05 | 18.97 | 16.72 | 3.142 | 3.390 | 0.192 | 0.492 |
| ss_hot_low | 16.61 | 16.88 | 12.46 | 3.034 | 3.338 | 0.241 | 0.607 |
| ss_cold_high | 20.05 | 20.83 | 16.73 | 3.242 | 3.828 | 0.152 | 0.472 |
| ff_cold_high | 20.77 | 20.53 | 18.93 | 3.254 | 3.785 | 0.159 | 0.452 |
| ff_hot_high | 18.68 | 17.34 | 16.11 | 3.136 | 3.348 | 0.208 | 0.386 |

Pout differs by more than 0.5 dB at ss_cold_high (+0.78 dB) and ff_hot_high (-1.34 dB). The plan's run does not state its input power or input network. The project's L-match is designed for the gate at tt, so the drive moves with the gate capacitance over the corners in a way the plan's run may not have. Stress is 0.21 V to 0.59 V higher. At tt and the hot corners the worst pair is the VDDNOM decoupling, because even 40 wires leave some ripple. At the cold high corners it is the gate of the G3-to-VDDNOM switch, because OUT peaks higher here (7.23 V against 7.10 V at ss_cold_high). The forward bias is 0.18 V to 0.37 V higher, always on the VDDNOM p+ junction of the G3-to-VDDNOM switch, so G3 falls further below VDDNOM on the falling edge than in the plan's run. The plan's deck is not part of the project, so the cause of that difference was not found. Capacitance from G3 to VDDNOM removes it (section "Gate drive").

With the first pass's pads the same stack loses 1.2 dB to 4.4 dB, and its stress rises to 3.88 V to 4.64 V, on the VDDNOM decoupling and on the mirror's inverter, which also sits between VDDNOM and VSS. The VSS bond wires carry the whole RF return current of the stage, and four of them bounce the die's VSS by more than 0.6 V, which the decoupling then puts between VDDNOM and VSS. This is the largest single finding of the study.

## Pads and decoupling

Sixteen VSS down-bonds and four VDDNOM wires leave the chosen stack 0.16 dB to 0.28 dB of Pout and 0.11 V to 0.23 V of stress away from the same stack with 40 wires of each. The chosen pads' figures are those of the section "Rows at every corner", and the figures with 40 wires come from this command.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/wires_40 --redesign '{"vss_wires":40,"vddnom_wires":40}'
```

| corner | Pout, chosen pads (dBm) | Pout, 40 wires of each (dBm) | stress, chosen pads (V) | stress, 40 wires of each (V) |
|---|---|---|---|---|
| tt | 19.90 | 20.12 | 3.510 | 3.400 |
| ss_hot_low | 17.98 | 18.14 | 3.494 | 3.378 |
| ss_cold_high | 21.61 | 21.81 | 3.544 | 3.415 |
| ff_cold_high | 21.26 | 21.54 | 3.581 | 3.406 |
| ff_hot_high | 18.81 | 19.01 | 3.548 | 3.368 |
| fs_cold_low | 19.74 | 20.00 | 3.626 | 3.396 |
| ss_hot_low_rclow | 17.54 | 17.76 | 3.510 | 3.366 |

With four VDDNOM wires (0.25 nH), the 30 pF of the table (30.36 pF as drawn) resonates at 1.83 GHz, right at 2f0. A poly resistor of 2 ohm in series with the pad-side array (10 pF) damps that resonance. Without it the stress at 4.1 V is 3.585 V instead of 3.581 V at ff_cold_high, and 3.627 V instead of 3.626 V at fs_cold_low. The ceiling of VDDh, however, falls from 4.3 V to 4.2 V, with 3.653 V at 4.3 V on the gate of the G3-to-VDDNOM switch at ff_cold_high, so the resistor stays. These figures come from this command.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/no_damping --set stack.decoupling_damping_ohm=0 --vddh 4.1 4.2 4.3
```

Doubling the capacitance to 60 pF moves the resonance to 1.29 GHz. In the random search (section "Gate drive") that raised the stress to between 3.59 V and 3.84 V over the corners and left ff_cold_high unsettled under the earlier settling test, because the high-Q tank then rings for longer. The chosen stack with 60 pF gives 3.586 V (ff_hot_high) to 3.837 V (ss_cold_high, on the mirror's inverter) over the seven corners, and every run settles under the current test.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/decoupling_60pf --redesign '{"decoupling_farad":60e-12}'
```

## Gate drive

Three drives were run on the chosen stack at 4.1 V and 5 dBm, at the five corners that the specification had then. The plan's drive (`stack.drive` "plan") gives the figures of the section "Rows at every corner". The other two come from these commands. The command stops at the first corner whose run fails, so the run without the drain-side switches is given ff_cold_high on its own.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/drive_sb4 --corner tt --corner ss_hot_low --corner ss_cold_high --corner ff_cold_high --corner ff_hot_high --set 'stack.drive="sb4_on_d3"'
.venv/bin/python -m garst.sizing.stack --runs build/stack/drive_no_drain --corner tt --corner ss_hot_low --corner ss_cold_high --corner ff_hot_high --set 'stack.drive="no_drain_switches"'
.venv/bin/python -m garst.sizing.stack --runs build/stack/drive_no_drain_ffch --corner ff_cold_high --set 'stack.drive="no_drain_switches"'
```

G4-to-OUT switch gated from D3 (`stack.drive` "sb4_on_d3"):

| corner | Pout (dBm) | OUT peak (V) | stress (V) | worst pair | forward (V) | worst junction |
|---|---|---|---|---|---|---|
| tt | 16.91 | 5.70 | 3.517 | VDDNOM decoupling | 0.945 | SA4 G3 p+ |
| ss_hot_low | 14.15 | 4.85 | 3.466 | VDDNOM decoupling | 0.877 | SA4 G3 p+ |
| ss_cold_high | 18.94 | 6.76 | 3.515 | VDDNOM decoupling | 0.978 | SA4 G3 p+ |
| ff_cold_high | 18.86 | 6.73 | 3.649 | VDDNOM decoupling | 0.918 | SA4 G3 p+ |
| ff_hot_high | 16.75 | 6.06 | 3.552 | VDDNOM decoupling | 0.592 | SA4 G3 p+ |

No drain-side switches (`stack.drive` "no_drain_switches"):

| corner | Pout (dBm) | OUT peak (V) | stress (V) | worst pair | forward (V) | worst junction |
|---|---|---|---|---|---|---|
| tt | 20.31 | 6.73 | 3.531 | VDDNOM decoupling | 0.204 | M4 drain |
| ss_hot_low | 18.34 | 5.67 | 3.482 | VDDNOM decoupling | 0.160 | SA3 VDDNOM p+ |
| ss_cold_high | 22.08 | 7.77 | 3.873 | SA3 gate to VDDNOM | 0.294 | M4 drain |
| ff_cold_high | no convergence | | | | | |
| ff_hot_high | 19.18 | 6.94 | 3.592 | VDDNOM decoupling | 0.307 | M4 drain |

The plan's drive is chosen. Gating the G4-to-OUT switch from D3 turns it on at the bottom of the swing against the G4-to-G3 switch. The G3 junction of that switch then goes 0.59 V to 0.98 V forward, and Pout drops by 2.1 dB to 3.8 dB, as the plan's feasibility runs found. Without the drain-side switches the gates are lifted by the devices' own capacitance only. That gives 0.36 dB to 0.47 dB more Pout, but the gate of the G3-to-VDDNOM switch reaches 3.87 V against VDDNOM at ss_cold_high. At ff_cold_high ngspice finds no solution (time step too small at VSS, 9 ns into the run). Under the earlier settling test the runs at ss_hot_low and ff_hot_high did not settle within 0.05 dB, while under the current test all four settle. At this swing the switches therefore buy the stress margin of the high-VDDh corners and a run that converges at ff_cold_high.

The capacitance at the switched gates was chosen by random search (fixed seeds, about 150 points, each at all five corners) over the device widths, the drain load, the switch widths, the capacitance at G3 and G4, VDDh, the input power and the pads. The search was not kept, so its points cannot be rerun by one command. Capacitance from G3 to VDDNOM holds G3 up on the falling edge, before the G3-to-VDDNOM switch turns on. In the rebuilt feasibility point with near-ideal supplies, 2.5 pF there brings the worst forward bias at tt from 0.492 V to 0.260 V.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/start_g3_hold --corner tt --redesign '{"width":1500,"drain_ohm":40,"out_wires":1,"vss_wires":40,"vddnom_wires":40,"switch_ratios":{"SA3":1.0,"SB3":0.5,"SA4":0.5,"SB4":0.5}}' --set stack.g3_hold_units=2 --set stack.g4_hold_units=0 --set stack.decoupling_damping_ohm=0 --vddh 4.0 --input-dbm 4
```

Capacitance from G4 to G3 keeps the G3 junction of the G4-to-G3 switch in check at ff_hot_high. At a point of the search it reached 0.53 V without that capacitance. On the chosen stack without it, the junction reaches 0.393 V at ff_hot_high, against 0.118 V with it.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/no_g4_hold --corner ff_hot_high --set stack.g4_hold_units=0
```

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

The floor is Pout at ss_hot_low_rclow, where VDDh is 0.9 times nominal and the low resistor and capacitor corner adds to the slow devices' loss. It rose from 3.3 V to 3.5 V when that corner joined the specification. The ceiling is the gate of the G3-to-VDDNOM switch at ff_cold_high, whose voltage to its VDDNOM side is D3 minus VDDNOM. Gating that switch from D2 instead of D3 removes its own limit, but the G3-to-D3 switch, whose gate is VDDNOM, sees the same D3 minus VDDNOM from gate to channel and reaches 3.694 V at 4.4 V, in a run at the five corners that the specification had before it had seven. A rerun of the command below at seven corners gives 3.701 V there at ff_cold_high. At 4.3 V it already fails, with 3.661 V on the VDDNOM decoupling at fs_cold_low. The ceiling therefore does not rise with either gate node, and moving it needs a gate node for the G3-to-D3 switch that rises with D3, which was not tried. Between the two bounds the worst stress stays within 5 mV of 3.63 V at fs_cold_low whatever VDDh is, because it is the ripple between the die's supplies and not the stack. At the ceiling the tt OUT peak is 6.82 V, 0.44 V short of the 7.26 V of the swing stretch row.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/sa3_gate_d2 --set 'stack.sa3_gate="D2"' --vddh 4.3 4.4
```

Every point of the sweep settles. The earlier settling test scored each supply's mean current in dB, and at 3.8 V and 3.9 V it marked ff_cold_high unsettled because VDDNOM's mean current there is close to zero (-265 uA moving by 0.060 dB, and +57 uA moving by 0.277 dB, over 16 cycles). The test now judges each supply by the change of its mean power against the total DC power of the measured window, and the same runs move VDDNOM by 0.002 % of the total (the limit is 1.16 %, which is 0.05 dB of the total), with Pout moving by 0.003 dB. The two unsettled points were an artefact of the test. 4.1 V leaves 0.2 V to the ceiling and 0.6 V to the floor.

## Input power

At 4.1 V every row holds at all seven corners with the input power 1 dB below its nominal 5 dBm, with the least Pout 16.98 dBm at ss_hot_low_rclow and the worst stress 3.599 V at fs_cold_low. 1 dB above it the stress row fails at fs_cold_low with 3.645 V on the VDDNOM decoupling, while every run settles. These figures come from the two commands below.

```
.venv/bin/python -m garst.sizing.stack --runs build/stack/input_4dbm --input-dbm 4
.venv/bin/python -m garst.sizing.stack --runs build/stack/input_6dbm --input-dbm 6
```

At five corners, before fs_cold_low joined the specification, 6 dBm still held (3.618 V at ff_cold_high), so the new corner leaves no drive margin above 5 dBm.

## Fault

The planted fault gate_switch_removed leaves out both gate switches of M3 and ties G3 to VDDNOM in the netlist writer. `signoff run` catches it on stress/schematic: 4.187 V at ss_cold_high, with three of the seven corners over 3.63 V.

## What was not run

The study covers the schematic only. No layout, extraction or gate-resistance annotation was run, so the pad and decoupling figures have no wiring resistance of their own. The ramp and the sequencer do not exist yet. The random search is a score, not a gate, and its points outside the ones in the tables above were not kept. The third-harmonic and fifth-harmonic figures were printed but not studied. A gate node for the G3-to-D3 switch that would move the ceiling was not tried. The random search, the start point and the gate drives ran at the five corners that the specification had then, and were not repeated at seven. The bond wires are modelled as uncoupled inductors, and the runs from the stage's ports to its pads are left out, so every figure here is optimistic about the ripple between the die's supplies.

## Commands

You run every command from the repository root with `$PDK_ROOT` and `$PDK` set. `.venv/bin/python -m garst.sizing.stack` runs the pa bench on a variant of the sizing table and prints one line a corner with Pout, PAE, stress, forward bias, reverse ratio, OUT peak, the worst pair and the worst junction. Each run of one VDDh at seven corners takes under a minute.

| option | effect |
|---|---|
| `--table FILE` | sizing table to start from (design/pa_stage.toml) |
| `--limits FILE` | limits file that names the corners (signoff/pa_stage.limits.toml) |
| `--runs FOLDER` | run folder, one subfolder a VDDh and corner (build/stack/run) |
| `--corner NAME` | one corner, given once for each corner to run (every corner) |
| `--input-dbm DBM` | available input power (`stack.input_dbm` of the table) |
| `--redesign JSON` | arguments of `redesign()`, which makes the stack, the networks, the pads and the decoupling again |
| `--set KEY=JSON` | one key of the table that it already holds, given once for each key |
| `--vddh VOLTS ...` | nominal VDDh values to run (`vddh.nominal_v` of the table) |

Note that `--redesign` takes the drain capacitance at the table's VDDh of 4.1 V, while the second pass of `make sizing` took it at 4.0 V. The output match of a `--redesign` run therefore differs from the table's by about 1 %, even for the chosen stack. `--set` is applied after `--redesign`.
