# Review table

Each finding of the design review of the stage plan has a row below that names the test or run that covers it. Where nothing covers a finding yet, the row says so and names the build step that brings the cover. A row is marked covered only where the named test or run exists and passes in CI.

| id | finding | cover | state |
|---|---|---|---|
| R1 | The stress probe counts extracted wiring | A test of the stress probe with a 7 V wiring capacitor from OUT to VSS, which must be ignored, beside a cap_mim_m3_1 unit on the same nodes, which must be counted. The probe comes with the stage netlist and the `pa` bench (build step 4). | not covered yet |
| R2 | The switched cascodes take almost none of the swing | The sizing step chooses VDDh and the device ratios from a schematic-level stress run at the +10 % corners and records each pair's peak in design/pa_stage.toml (build step 2). | not covered yet |
| R3 | Faults aimed at rows that still fail | No fault is planted yet, and signoff refuses a pending row under which nothing fails, so the five pa_stage:faults rows were dropped from signoff/pending. Each fault lands with the part that it guards, aimed at the schematic item until the layout exists. The garst:fault rows stay pending. | not covered yet |
| R4 | vddh_first may not break the ramp row | The sizing table holds the regulator ramp time (build step 2). The patched sequence is run on the schematic at every corner once the sequencer exists (build step 5). | not covered yet |
| R5 | The ramp row passes when the sequence never runs | The sizing table holds the power-good levels (build step 2). The `ramp` bench prints sequence_done, held by the row ramp_sequence, with a case where VDDh never reaches power-good (build step 5). | not covered yet |
| R6 | The isolation check skips the faulty device | garst.checks.isolation takes its device set from the schematic, with planted cases in tests/faults/ (next issue, isolated p-well and switched-cascode cell). | not covered yet |
| R7 | The settling test cannot see a slow tail | The `pa` bench starts from a DC solution and compares windows 16 cycles apart; a test holds the short and long forms within 0.05 dB and 10 mV at tt (build step 4). | not covered yet |
| R8 | The CI budget fails on two cores | .ci/run calls `make build`, never a target that runs signoff inside a copy. The whole `signoff run` on the two unit cells took 7 s of wall time on this machine. The two-core timing with taskset waits for the stage (build step 8). | partly covered |
| R9 | The ramp bench steps the whole sequence at the RF step | The `ramp` bench with a gated PWL RF source, compared once at tt with a run at a hundredth of a cycle (build step 5). | not covered yet |
| R10 | The ground return is not modelled | The sizing step and every bench model the pads and bond wires of OUT, VSS and VDDNOM (build steps 2 and 4). | not covered yet |
| R11 | The gate-resistance annotation ignores m | The netlist writer gives one instance per finger and never uses m, and tests/test_netlist.py checks that every instance carries L, W, ad, as, pd and ps. The annotation itself and its test against an extracted cell come with build step 7. | partly covered |
| R12 | No fixed n-well tie keeps a gate switch reverse biased | The switched-cascode cell with its ngspice check of forward bias (next issue). The study "Gate-switch n-well bias" found that the cross-coupled pair of the plan does not hold the 0.4 V limit (case 2 below). | not covered yet |
| R13 | Two steps do not fit a three-hour issue | The primitives are signed off at unit sizes first. `signoff run signoff/pa_stage.toml` passes drc, lvs and pex on fet_n_w10_nf4 and fet_p_w10_nf4 in CI. | covered for the transistor |

## Second review of the plan

A second reading of the plan raised three cases. Each was checked with the shortest simulation that serves, and each holds for the plan as written. None of the parts that they concern is built yet, so each rule below is carried in the reason of the pending row of the part that must meet it.

| case | what was run | finding | rule for the part | pending row |
|---|---|---|---|---|
| 1. Deep n-well junctions are missing from post-layout runs | The study "Deep n-well tub capacitance", an ngspice run of the kit's pw2dn and ps2dn models on a 5000 um2 tub at tt and a Magic extraction of a small tub with and without its deep n-well | Holds in substance. The p-well junction puts 0.87 to 2.02 pF on the source node, 0.7 to 1.6 times the 1.23 pF of a 1000 um device. Magic writes each tub junction as a fixed 120 aF/um2 capacitor, off by up to a factor of 3.4 and independent of bias, and its LVS netlist carries none. The premise that extraction cannot see a dropped tub is wrong for this drawing, because the p-well then merges with the substrate and Magic warns of shorted ports. | Every post-layout bench adds pw2dn and ps2dn to every tub with the layout's areas and perimeters, replaces the extracted capacitors between the same nodes, and fails on a tub without them. Sizing uses the same junctions. The stress probe must not hold a deep n-well to substrate junction to 3.63 V where the tie is OUT by design. | pa_stage:spec:stress, garst:step:sizing |
| 2. The cross-coupled pair leaves the switch n-well undriven while the switch conducts | The study "Gate-switch n-well bias", schematic runs of M3 with both pfet switches at tt with D3 driven from 0.2 V to 6.9 V | Holds. With the pair, forward_v is 0.834 V at 50 um switches and no width tried went below 0.569 V. Drain coupling with the pair as DC restore gave 0.476 V. Tying both switch n-wells to G3 with 50 um switches gave 0.347 V forward and 3.610 V stress. | The switched-cascode cell holds every switch junction within 0.4 V forward on the unit cell before layout. The study points to the n-wells tied to the cascode gate and switches of half to the whole cascode width, with margins of about 50 mV that corners must confirm. The drain peak may not exceed VDDNOM plus 3.63 V, because the drain-side switch sees that difference from gate to source. | garst:cell:switched_cascode |
| 3. IBIAS current in the off state is not counted | Nothing was simulated, because the mirror and the pdown bench do not exist yet. The case follows from the plan, where the pdown bench holds only VDDh and VDDNOM. | Holds by reading. | IBIAS stays connected in the off state, and BIAS_EN low must stop its current. The pdown bench feeds IBIAS from a compliance-limited source on VDDNOM and counts that current in current_ua. | pa_stage:spec:pdown_current, garst:cell:bias_mirror |
