# Garst

Garst is a Python library of SKY130 layout primitives and the blocks built from them. Its first block is a switched-cascode class-F output stage at 915 MHz into 25 ohm, built from thick-oxide sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 devices at L = 0.5 um. Every gate finger is contacted at both ends and strapped in metal, every stacked device sits in its own isolated p-well, and every terminal pair of every device is held to 3.63 V.

## Set-up and use

You need Python 3.11, the SKY130 PDK under `$PDK_ROOT` (`$PDK` = sky130A), Magic, Netgen, ngspice, KLayout and the sign-off command `signoff` on your PATH. `signoff` is a tool that the project needs and does not contain. Two commands do all the set-up on a fresh machine:

```
make        # creates .venv with the pinned packages, builds every GDS and schematic, runs the own checks and signoff
make test   # runs the test suite
```

A design is signed off only when the last line of `signoff run signoff/pa_stage.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which is not a sign-off.

`make` ends SIGNOFF OPEN today. The stage has no layout yet, so its rows are met only on the schematic, and the later steps of the plan are not built. Each of these has a row in signoff/pending with its reason.

| command | eight cores | two cores |
|---|---|---|
| `make` | about 6 min (build 26 s, checks 3 s, `signoff run` 5 min 20 s) | about 16 min (build 31 s, checks 3 s, `signoff run` 15 min 16 s) |
| `make test` | about 3 to 4 min | about 4 min 40 s |

These times come from clean clones that ran `.ci/run` (on eight cores, and on two cores with `taskset -c 0,1`), and `make test` includes a regeneration of the sizing table of about 2.5 minutes. The first `make` also creates the virtual environment .venv, which takes a minute or two more.

The Python commands below run inside .venv. Either activate it first with `. .venv/bin/activate`, or call `.venv/bin/python` as the examples here do.

Other targets:

| target | what it does |
|---|---|
| `make build` | draws every GDS into build/gds and writes every schematic into build/cells, nothing else |
| `make netlists` | rebuilds and copies the schematics to cells/, which are committed |
| `make sizing` | reruns the device figures and the chosen stack at every corner, and rewrites the sizing table design/pa_stage.toml and the cascode bench's drive, which are committed (about 2 min, one line a run) |
| `make checks` | runs the two own layout checks on what is built (`make check-straps`, `make check-isolation`), with JSON reports in build/checks |
| `make signoff` | runs `signoff run signoff/pa_stage.toml` on what is built |

Built files go to build/ and are never committed.

## Cells

| cell | device | fingers | finger width | ports |
|---|---|---|---|---|
| fet_n_w10_nf4 | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 10 um | D G S B |
| fet_p_w10_nf4 | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 10 um | D G S B |
| fet_n_w1p09_nf1 | sky130_fd_pr__nfet_g5v0d10v5 | 1 | 1.09 um | D G S B |
| fet_p_w5_nf12 | sky130_fd_pr__pfet_g5v0d10v5 | 12 | 5 um | D G S B |
| iso_n_w5_nf2 | sky130_fd_pr__nfet_g5v0d10v5 in an isolated p-well | 2 | 5 um | D G S DNW |
| iso_n_w25_nf20 | sky130_fd_pr__nfet_g5v0d10v5 in an isolated p-well | 20 | 25 um | D G S DNW |
| guard_ring_p_fet_n_w10_nf4 | fet_n_w10_nf4 inside a p+ substrate guard ring | 4 | 10 um | D G S B |
| guard_ring_n_fet_n_w10_nf4 | fet_n_w10_nf4 inside an n+ n-well guard ring | 4 | 10 um | D G S B NW |
| matched_pair | two sky130_fd_pr__nfet_g5v0d10v5 in A B B A order, a dummy at each end, in a p+ ring | 4 a device | 5 um | DA DB GA GB S B |
| bias_mirror | reference, enable switch, pull-down and inverter, from the sizing table | 7 | 2 to 5 um | IBIAS BIAS_EN BIAS VDDNOM VSS |
| decap_mim_g2 | 4 x 4 sky130_fd_pr__cap_mim_m3_1 units of 25 um, 20.24 pF | | | TOP BOT |
| decap_mim_vddnom | 8 x 4 sky130_fd_pr__cap_mim_m3_1 units of 25 um, 40.48 pF | | | TOP BOT |
| switched_cascode_m3 | M3 in its isolated p-well with its two gate switches and 3.8 pF from G to REF | 70, 70 and 35 | 25 um | D G S REF DNW |
| switched_cascode_m4 | M4 in its isolated p-well with its two gate switches, 2.5 pF from G to REF and 1.0 pF from D to G | 70, 70 and 70 | 25 um | D G S REF DNW |
| res_po_w16_l1p65 | sky130_fd_pr__res_generic_po, 16 um by 1.65 um, 4.99 ohm at tt, the damping resistor | 1 | 16 um | A B |
| res_po_w1_l3p9 | sky130_fd_pr__res_generic_po, 1 um by 3.9 um, 199 ohm at tt, the gate feed of M1 | 1 | 1 um | A B |

The cells are listed in design/cells.toml. The transistor primitive (garst/primitives/fet.py) draws each finger's poly with a contact beyond both ends of the diffusion, joins the contacts in li and met1 at both ends, and ties the two gate straps together with met1 runs on both sides. Sources and drains are strapped in met2, and a contacted tap ring in li and met1 forms the body terminal. The pfet sits in its own n-well. The narrowest finger that the primitive draws is 1.09 um, because a narrower one leaves no room for separate source and drain straps with their vias, and a narrower request is refused with that reason (the kit's models start at 0.42 um). The isolated p-well primitive (garst/primitives/iso.py) places the same transistor, with its body ring tied to its source in met2, in a p-well closed by a contacted n-well ring over a deep n-well. The ring is the DNW port, so the stage can tie each tub as the stack design decides. The primitive reports the area and perimeter of the p-well to deep n-well junction, of the deep n-well to substrate junction, and of the n-well ring where it reaches past the deep n-well, and the netlist writer puts them in the cell's schematic as `* tub` and `* well` comment lines for the benches. Every other drawn n-well (the pfet cells, the n guard ring, the mirror's pfet and the switch wells of the cascode cells) is noted the same way, and a test holds every note to the GDS within 1 %. The 20-finger cell uses the 25 um finger of the sizing table.

| cell | area (um2) | p-well to deep n-well (um2) | its edge (um) | deep n-well to substrate (um2) | its edge (um) | ring overhang (um2) | its edge (um) |
|---|---|---|---|---|---|---|---|
| iso_n_w5_nf2 | 151.9 | 49.91 | 28.82 | 98.10 | 40.02 | 25.45 | 4.8 |
| iso_n_w25_nf20 | 883.0 | 598.44 | 99.06 | 744.97 | 110.26 | 67.60 | 4.8 |

The guard ring (garst/primitives/guard.py) closes a contacted p+ substrate ring or an n+ ring in its own n-well around a cell at the kit's high-voltage spacings. A p ring around an nfet taps the same substrate as the nfet's body, so it carries the body's port. The matched pair (garst/primitives/pair.py) puts the fingers of A and B in units of two around a shared drain, in A B B A order so that both devices have one centroid, with a dummy finger at each end whose gate is tied to the body. Each gate net has its own strap at both ends of every finger.

The bias mirror (garst/primitives/mirror.py) sets the gate bias of M1 from IBIAS. IBIAS enters through the enable switch into the diode-connected reference, whose gate and drain are BIAS. With BIAS_EN low the switch opens, so the still connected IBIAS source draws no current, and the pull-down, driven by the inverter, holds BIAS at VSS. Its sizes come from the sizing table (IBIAS 162 uA into a 10 um reference, 1.10 V at tt, 175 times that width in M1). The decoupling arrays (garst/primitives/decap.py) hold enough cap_mim_m3_1 units of 25 um for the G2 and VDDNOM capacitance of the sizing table, with every top plate strapped in met4 and the bottom plates one met3 sheet.

The resistor primitive (garst/primitives/resistor.py) draws one sky130_fd_pr__res_generic_po body under the poly.res marker, with two rows of contacts at each end under li and a met1 plate (ports A and B). The shortest body it draws is 1.65 um, as the kit's own generator does. The stage's schematic sizes its poly resistors on a 0.5 um step so that each one is a cell of this primitive. Note that the kit's model counts no resistance in the contacts and heads: an "rc" extraction of a 40 um wide trial cell added about 1.1 ohm at each end, which matters for a damping resistor of a few ohms.

| cell | area (um2) |
|---|---|
| guard_ring_p_fet_n_w10_nf4 | 136.6 |
| guard_ring_n_fet_n_w10_nf4 | 159.7 |
| matched_pair | 108.4 |
| bias_mirror | 172.6 |
| decap_mim_g2 | 10979 |
| decap_mim_vddnom | 22018 |
| switched_cascode_m3 | 9848 |
| switched_cascode_m4 | 9958 |
| res_po_w16_l1p65 | 59.6 |
| res_po_w1_l3p9 | 6.3 |

The switched-cascode cell (garst/primitives/cascode.py) is the isolated cascode with its two pfet gate switches, as the study "Stack design" left them. Switch A joins G to REF with its gate on D, switch B joins G to D with its gate on REF, and one n-well under both switches sits on G. In the stage REF is VDDNOM for M3 and G3 for M4. The cells are extracted with "rc". Their own bench (the command `python -m garst.bench cascode --variant m3` or `m4`, which runs only under signoff) drives D, REF and the device below the cell with one period of the stage's node voltages at tt, and their own rows hold every junction of the cell to 0.4 V forward, every pair to 3.63 V and every tub and well diode to 0.8 of its breakdown voltage at all ten corners. The drive is written by `.venv/bin/python -m garst.bench.drive` into garst/bench/cascode_drive.csv, which `make sizing` refreshes and a test holds current.

The mirror has its own testbench (benches/mirror.sp) and its own rows beside the specification's, run on the extracted cell at every corner. With BIAS_EN high, a replica of the reference at 1 V of drain must carry IBIAS within 10 % (mirror_copy). With BIAS_EN low and IBIAS fed from a source on VDDNOM that runs out of headroom at the rail, the current from VDDNOM must stay under 1 uA (mirror_off_current).

The schematic of each cell (cells/*.spice) comes from the netlist writer in garst/netlist, which works from the same entry but not from the layout, and gives each finger as its own instance with ad, as, pd and ps.

## Sizing

The sizing table design/pa_stage.toml holds the device figures per um of width at every corner of the specification, the widths of the stack and its gate switches that the second pass chose, the off-chip output and input networks, the pads and bond wires, and the supply ramp and power-good levels. `make sizing` writes it from short ngspice runs on the kit's models, one folder a corner under build/sizing, and a test regenerates it and fails when the committed copy is stale. The networks and pads are written from the table into cells/pa_networks.spice as three subcircuits, which the benches include.

| subcircuit | ports | contents |
|---|---|---|
| pa_package | RFIN OUT VDDNOM BIAS_EN IBIAS VSS on the die, RFIN_LEAD OUT_LEAD VDDNOM_LEAD BIAS_EN_LEAD IBIAS_LEAD GND on the board | every pad with its capacitance, the on-chip run from each port to its pads (a kit metal resistor with the run's inductance), and every bond wire with its skin-effect resistance and a K element for each coupled pair on the same edge |
| pa_output_network | OUT VDDH LOAD GND | choke, 2f0 trap, 3f0 tank, L-match and DC block on the board; the 25 ohm load is the bench's |
| pa_input_network | SRC RFIN GND | L-match and coupling capacitor from the 50 ohm source to the RFIN lead |
| pa_board_supply | VDDNOM VDDH GND | the board decoupling of both rails |

The package is a QFN whose exposed paddle is the board's ground. VSS has 16 down-bonds of 0.6 mm to the paddle, and the other pads have 1.0 mm wires to leads. The pad plan in the sizing table's [package] section gives each pad's edge and position, the wires' length, loop height and diameter, and the run from each port to its pads. The wires' self and mutual inductances are computed with the paddle's image (garst/sizing/package.py), which gives k = 0.34 between neighbouring down-bonds and 0.39 between neighbouring lead wires.

`make sizing` runs in two passes. The first sizes the stack from device figures and the class-F wave. The second replaces the first-pass stack with the one that the study "Stack design" chose, runs the pa bench on it at every corner, records each terminal pair's simulated peak over the corners (`stack.peak_v`), and sweeps nominal VDDh in steps of 0.1 V to find the window in which every steady-state row holds (`vddh.window_v`). The document "Sizing" in doc describes both passes and which pass writes each section of the table. `.venv/bin/python -m garst.sizing.stack` runs the same bench on a variant of the table (`--set`, `--redesign`, `--vddh`) for studies, for example `.venv/bin/python -m garst.sizing.stack --corner tt --vddh 3.9 4.1` in about 5 s.

## Stage and benches

The stage's schematic cells/pa_stage.spice is written from the sizing table: M1 in the substrate, M2, M3 and M4 as one isolated cell each with its deep n-well on its own drain, the four gate switches with one n-well under the two switches of each cascode gate, on that gate, the capacitors at the switched gates (1.0 pF from OUT to G4, 3.8 pF from G3 to VDDNOM, 2.5 pF from G4 to G3), the bias mirror with its 200 ohm poly feed to RFIN and 8.8 pF on BIAS, and both decoupling arrays, the pad-side one behind a poly resistor of 5 ohm. Large devices are single kit instances with m, with the junctions of one finger. The tub and switch-well junctions are `* tub` and `* well` notes in the schematic. The stack, its drive and VDDh come from the study "Stack design" in doc/studies.

Three command benches run under signoff with the netlist under test (`python -m garst.bench pa`, `pdown` and `ramp`, which need the environment that signoff gives them and fail outside it). Each adds the kit's pw2dn, ps2dn and ps2nw diodes from the notes inside the cells that they belong to, read from the stage's schematic and from the schematic in cells of every other cell that the netlist defines, with the corner's multipliers, and fails on a cell with a DNW port and no tub. Each drives the stage through cells/pa_networks.spice with VDDh at the table's nominal value times the corner's scale, VDDNOM at the corner's value, and IBIAS from a source on VDDNOM that runs out of headroom at the rail.

| bench | what it runs | figures |
|---|---|---|
| pa | a transient of 45 cycles from the DC operating point, the last 8 measured, with the table's available input power from a 50 ohm source | pout_dbm, pae_pct, drain_eff_pct, h3_dbc, h5_dbc, swing_ratio, stress_v, forward_v, junction_reverse_ratio, settle_db |
| pdown | the operating point with BIAS_EN low and no drive | current_ua, the sum of the VDDh, VDDNOM and IBIAS currents |
| ramp | power-up, an RF burst and power-down, run by the sequencer of sequencer/ on 1 ms regulator ramps, in two ngspice runs | stress_v, forward_v and junction_reverse_ratio over the whole sequence, sequence_done, and t_STATE_us for each state entered |

The primary figures of the pa bench come from its ngspice control script: every terminal pair of every kit device (never a bare R or C) and every body, well and tub junction is measured over the window, and junction_reverse_ratio is the largest reverse voltage of a tub or well diode over the breakdown voltage (bv) of that diode's model in the kit's parasitics folder. `garst.analysis.recheck` then re-reads the raw file with its own code, and the bench fails when the two disagree by more than 0.05 dB, 0.5 percentage points, 5 mV or 0.001 of reverse ratio. It also fails when, against the window ending 16 cycles earlier, Pout moves by more than 0.05 dB, the mean of V(OUT) by more than 10 mV, or the mean power of any supply by more than 1.16 % of the total DC power of the measured window (0.05 dB of the total), so that a supply that carries almost no current cannot mark a settled run as moving. The bench's `--long` option runs the datasheet's form of 150 cycles with the last 20 measured. Each run prints its netlist's size and its ngspice CPU time (1.5 s at tt in `signoff run`, with 532 MOSFET fingers written as 15 instances).

On the schematic the rows pout_tt, pout, pae_tt, stress, stress_tt, junction_forward, pdown_current and the two mismatch rows hold at all ten corners at the nominal VDDh of 4.1 V (window 3.6 V to 4.1 V), with VDDNOM at 3.3 V and an available input power of 5 dBm, with the package's coupled bond wires and the runs from the ports to the pads, and so does the stage's reverse ratio under its goal of 0.8. VDDNOM 5 % high fails the stress row at tt and ss_cold_high, so VDDNOM must be held close to 3.3 V. The swing stretch row misses at nine of the ten corners. The figures below are from the second pass of `make sizing` (table section `stack.corner`), which runs the same bench as `signoff run`. PAE at corners other than tt is not in signoff's table and comes from each corner's pa bench log. The study "Supply and package" in doc/studies gives the supply, the pad plan and the options that were compared.

| corner | Pout (dBm) | PAE (%) | stress (V) | forward (V) | reverse ratio | swing ratio |
|---|---|---|---|---|---|---|
| tt | 19.93 | 33.6 | 3.523 | 0.187 | 0.409 | 1.94 |
| ss_hot_low | 17.99 | 26.8 | 3.495 | 0.219 | 0.363 | 1.66 |
| ss_cold_high | 21.66 | 39.1 | 3.573 | 0.166 | 0.452 | 2.20 |
| ff_cold_high | 21.32 | 37.8 | 3.537 | 0.204 | 0.456 | 2.18 |
| ff_hot_high | 18.90 | 26.5 | 3.480 | 0.138 | 0.397 | 1.99 |
| fs_cold_low | 19.78 | 35.8 | 3.492 | 0.278 | 0.391 | 1.85 |
| ss_hot_low_rclow | 17.62 | 25.9 | 3.461 | 0.250 | 0.361 | 1.64 |
| sf_cold_high | 21.76 | 38.7 | 3.618 | 0.224 | 0.475 | 2.21 |
| fs_hot_low_rclow | 17.32 | 24.6 | 3.448 | 0.296 | 0.346 | 1.61 |
| ss_cold_high_rclow | 21.25 | 38.5 | 3.522 | 0.205 | 0.449 | 2.17 |

The worst pair at nine of the ten corners is VDDNOM to VSS across the decoupling at the gate of M2, so the ripple between the die's supplies sets the stress row there. At sf_cold_high the worst pair is the gate to source of SA3, the switch that joins G3 to VDDNOM, at 3.618 V, which leaves 12 mV of the 3.63 V limit. That pair rises by about 0.1 V for every 0.1 V of nominal VDDh above 4.1 V (3.724 V at 4.2 V), so 4.1 V is the top of the window. The rows stay open in signoff/pending until the stage has a layout. With the extracted switched-cascode cells in place of the schematic M3 and M4, the pout row already fails at ss_hot_low_rclow, before M1, M2 and the routing are laid out.

The ramp bench and the sequencer are described in the document "Power sequencer and the ramp bench" in doc. In `signoff run` the ramp rows hold at all ten corners on the schematic: ramp_stress at 3.5971 V at worst (sf_cold_high), ramp_junction_forward at 0.392 V (ss_cold_high_rclow, SA3's source to its n-well), ramp_sequence at 1, and the stretch row ramp_junction_reverse at 0.473 (sf_cold_high) under its goal of 0.8. A ramp run takes 20.6 s to 23.3 s of ngspice CPU. The study "Power sequence" in doc/studies chose the regulators' 1 ms ramp and the envelope's 48-cycle ramp that these figures need.

To run one bench at one corner while you work, use `signoff sim`, which prints what the bench prints and each row's verdict:

| command | what it runs | time on this machine |
|---|---|---|
| `signoff sim signoff/pa_stage.toml pa --corner tt --schematic` | the pa bench on the stage's schematic at tt, with five mismatch samples | about 3 s |
| `signoff sim signoff/pa_stage.toml ramp --corner tt --schematic` | the ramp bench's whole sequence on the stage's schematic at tt | about 25 s |
| `signoff sim signoff/pa_stage.toml cascode_m3 --corner tt` | the extraction of switched_cascode_m3 and its bench at tt (cascode_m4 the same) | about 1.5 min |

## Own layout checks

Two checks that signoff does not make are the project's own, written in klayout.db. `garst.checks.gate_straps` requires every poly finger over diffusion to have a contact beyond each end, both joined in metal to one gate net of the cell's schematic, and the finger count on each gate net to equal the schematic's. A gate net is found by its label, and an internal gate node that has no label (it would otherwise become a port) is found as the one net that the remaining gate contacts share. The check writes a report a cell with each finger's two ends and its gate net (build/checks/CELL.gate_straps.json), whose `both_ends` the pa bench will read. `garst.checks.isolation` takes every nfet_g5v0d10v5 whose bulk is not VSS from the cell's schematic, finds it by its gate shapes, and requires deep n-well under its whole active area and a p-well that the n-well ring separates from the substrate. Both fail on a missing or unreadable GDS or schematic, and both run in `make` and in the test suite.

## Sign-off

On two cores (`taskset -c 0,1 bash .ci/run` on a clean clone) CI takes 24.1 minutes at the ten corners of the specification: 21 s for `make build`, 5 min 21 s for `make test` and 18 min 21 s for `signoff run`, most of it the twenty "rc" runs of the switched-cascode cells. On eight cores it takes 11.7 minutes (25 s, 4 min 17 s and 6 min 57 s).

signoff/pa_stage.toml includes the locked specification signoff/pa_stage.limits.toml and lists the cells. The rows of the stage fail until its benches and layout exist, and they are listed in signoff/pending with their reasons. The project's design review table is the document "Design review" in doc. It holds the cases of every review of the plan and of its feasibility run, each with the test or run that covers it. The studies behind those cases are in doc/studies. Their decks are in benches/studies, and you run each through `python3 benches/studies/run.py NAME`, where NAME is switch_well, switch_well_alt or tub_cap (each takes a few seconds). The study "Power sequence" has its own driver, `.venv/bin/python benches/studies/power_sequence.py`, which runs the ramp bench about a hundred times.
