Design review
=============

This table holds every case raised against the stage plan: R1 to R13 by the
design review, S1 to S3 by its second review, F1 to F4 by the schematic
feasibility run, F5 to F9 by the third review, G1 to G5 by a reviewer who
had no part in the plan, H1 to H4 by the runs of build step 11, and D1 by runs outside the benches' supplies. Each row gives the failing case, its severity, the fix that
the plan now carries, and the test or run that covers it. A severity is high
where the case lets a wrong design pass or makes the stage fail its rows,
medium where it costs a check, a fault or the CI budget, and low where it
costs only schedule. A row counts as covered only where the named test or run
exists and passes. A row that is not covered yet names the build step that
brings its cover, from the table "Build steps" below. The tests in
``tests/test_sizing.py`` and ``tests/test_networks.py`` come with build step 2
and cover only the part of a row that the sizing can hold, so the rest of such
a row names its later step.

No case eased a requirement. The design review added the locked rows
stress_tt, ramp_sequence, junction_forward and ramp_junction_forward, which
only tighten the specification.

Build steps
-----------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - What it builds
   * - 1 to 7
     - The transistor, the sizing, the isolated p-well and the own layout
       checks, the guard ring, mirror, pair and decoupling arrays, the stage
       netlist with the ``pa`` and ``pdown`` benches, the stack design, and
       the switched-cascode cell (done).
   * - 8
     - Repairs of the third review: settling by supply power, switch wells
       as drawn, the junction reverse ratio, seven corners (done).
   * - 9
     - Documents and the newcomer's path (done).
   * - 10
     - Supply and package: coupled bond wires, the pad plan and its wiring,
       the IBIAS pad, and the VDDNOM feed and decoupling at seven corners
       (done).
   * - 11
     - The sequencer and the ``ramp`` bench, and the vddh_first fault
       (done).
   * - 12
     - The post-layout netlist form and its annotation (tub and well diodes
       from the GDS, gate resistance), proven on the cascode cells.
   * - 13
     - Layout of the whole stage with its post-layout benches at every
       corner.
   * - 14
     - Post-layout closure: every binding row after extraction, mismatch,
       the faults on the extracted items, and the two-core timing.
   * - 15 and 16
     - Views and datasheet, then the crossing, gate-resistance and
       reference-paper studies.

Review cases
------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1, stress probe counts extracted wiring
     - An "rc" extraction leaves bare C elements between OUT and VSS that see
       the whole 7 V peak. Every post-layout stress row then fails, and no
       stress fault can be shown.
     - high
     - The probe lists only kit devices, found by model name
       (sky130_fd_pr__*), and skips bare R and C elements.
     - ``tests/test_analysis.py::test_probe_takes_the_mim_capacitor_and_skips_the_bare_one``
       ignores a 7 V wiring capacitor from OUT to VSS and counts a
       cap_mim_m3_1 on the same nodes. The ``pa`` bench lists its devices
       with that probe, and its recheck re-reads the raw file with the same
       device list. The post-layout run on an extracted netlist waits for
       build step 12 (the post-layout netlist form) and 13 (the stage's
       layout).
   * - R2, switched cascodes take almost none of the swing
     - Near the output peak the stack carries almost no current, so M3 and
       M4, diode-connected through their switches, drop a few hundred
       millivolts and M2 takes the rest. A naive stack put 4.3 V on M2 and
       5.1 V on a gate switch.
     - high
     - VDDh is the largest value that holds every terminal pair, switches
       included, to 3.63 V and every junction to 0.4 V forward at every
       corner, and the device ratios are chosen so that the swing is shared.
       The sizing table records each pair's expected peak.
     - Covered on the schematic. The second pass of ``make sizing`` runs the
       stack of the study "Stack design" at every corner, records each
       terminal pair's simulated peak over the corners (``stack.peak_v``) and
       sweeps nominal VDDh for the window in which every row holds at all
       seven corners (3.5 V to 4.3 V, nominal 4.1 V).
       ``tests/test_sizing.py::test_table_is_current`` holds the table current.
       The worst pair at every corner is VDDNOM to VSS across the decoupling
       (3.626 V at fs_cold_low), and the stack's own worst pairs stay below
       it. The post-layout check waits for build step 13.
   * - R3, faults aimed at rows that still fail
     - A fault must turn a passing item into a failing one. Without a layout,
       spec:stress fails on the clean copy as well, so gate_switch_removed
       shows nothing and the faults check fails with no pending row to carry
       it.
     - medium
     - Each fault is aimed at the schematic item (spec:stress/schematic,
       spec:ramp_stress/schematic) until the layout exists, and at the
       extracted item after that. A pending row for a fault is kept only while
       its target cannot pass. Each patch changes the layout generator and the
       netlist writer together. Case F1 moved gate_switch_removed from
       stress_tt to the all-corner stress row.
     - Covered for four of the five faults, each planted with the part that
       it guards and caught in ``signoff run`` (section "Planted faults"):
       gate_switch_removed on spec:stress/schematic (4.187 V at
       ss_cold_high), finger_strap_open on lvs, finger_strap_one_end and
       dnw_dropped on the own layout checks. vddh_first is caught on
       spec:ramp_stress/schematic (case R4). Build step 14 moves every fault
       to its extracted item.
   * - R4, vddh_first may not break the ramp row
     - With VDDNOM at 0 V and the bias off, the switches make M3 and M4
       diodes, so the worst pair sees VDDh less a few hundred millivolts. At a
       nominal VDDh of 3.6 V the +10 % corner leaves about 30 mV, and below
       3.57 V the fault is not caught at all.
     - medium
     - The patched sequence is run on the schematic at every corner as soon
       as the sequencer exists. The regulator ramp time is a sizing-table
       value, slow against the choke's resonance. A fault that still cannot
       break the row stays in the fault list with its miss and this
       calculation written down. VDDh is never raised and the ramp never
       shortened to force a catch.
     - ``tests/test_sizing.py::test_ramp_slow_against_choke_resonance`` holds
       the ramp time in the sizing table, with its ratio to the choke's
       resonance stated. The vddh_first patch swaps the sequencer's enable
       wires, so that VDDh comes up and VDDNOM never does, and ``signoff
       run`` catches it on spec:ramp_stress/schematic at six of the seven
       corners: SB3's gate to source reaches 4.463 V at ff_hot_high and
       4.255 V at ss_cold_high (4.11 V there by the third review's static
       calculation), and stays at 3.393 V at fs_cold_low. A patch that only swapped the order of the rails was
       not caught, because VDDNOM is at 0.9 V by the time VDDh ends its ramp
       (3.083 V at worst, study "Power sequence", section "The vddh_first
       fault").
   * - R5, ramp row passes when the sequence never runs
     - At ss_hot_low VDDh is 0.9 times nominal. A power-good level near 90 %
       never asserts, the sequencer waits, BIAS_EN and the RF drive never
       rise, and the idle stage passes the ramp row.
     - high
     - Power-good levels sit below the lowest corner rail with margin. The
       ``ramp`` bench prints sequence_done, which is 1 only when every state of
       power-up and power-down was reached with at least the set number of RF
       cycles, and the locked row ramp_sequence holds it. A case in which VDDh
       never reaches power-good must fail.
     - ``tests/test_sizing.py::test_power_good_below_lowest_rail`` holds the
       levels below the lowest corner rail, with the margin stated.
       ``tests/test_sequencer.py::test_stalled_power_good_holds_vddh_up``
       runs the sequencer alone with VDDh stopping under its power-good
       level, which holds state 2 with BIAS_EN and the envelope off, and
       ``tests/test_sequence.py`` fails sequence_done on every state never
       entered and on too few full-power cycles. ``signoff run`` prints
       ramp_sequence at 1 at all seven corners, with 80.1 full-power cycles
       against the set 64.
   * - R6, isolation check skips the faulty device
     - A tub without its deep n-well puts its p-well tap in the substrate,
       which M1's guard ring ties to VSS. A check that picks the devices whose
       source does not reach VSS then skips exactly that device.
     - high
     - garst.checks.isolation takes its device set from the stage's schematic
       (every nfet whose bulk is not VSS), finds each device by its gate
       shapes, and requires deep n-well under its whole active area and a
       p-well apart from the substrate. A listed device that is not found, or
       a schematic that cannot be read, fails the check.
     - Covered for the isolated cells. ``tests/test_isolation.py`` holds
       the check on planted cases (a deep n-well edge one grid step short, an
       opened n-well ring, a dropped deep n-well, two tubs of unequal margin
       in both orders, a device with bulk VSS beside one of the listed size,
       a listed device missing, and missing or garbled inputs), and
       ``make check-isolation`` runs it on iso_n_w5_nf2 and iso_n_w25_nf20.
       The fault dnw_dropped is caught by it in ``signoff run``. The stage's
       schematic is hierarchical, which the check does not read yet, so the
       stage itself waits for its flattened layout in build step 13.
   * - R7, settling test cannot see a slow tail
     - In the trial Pout moved 0.07 dB between 50 ns and 120 ns. Two windows
       4.4 ns apart see about 0.014 dB of a 20 ns tail and pass.
     - medium
     - The run starts from a DC solution at the operating point (choke
       current, coupling capacitors, bias). settle_db compares the measured
       window with one ending 16 cycles earlier, on Pout, both supply currents
       and the mean of V(OUT), and fails beyond 0.05 dB or 10 mV.
     - ``tests/test_settle.py`` moves Pout, the mean of V(OUT) and a
       supply's power just past and just inside each limit, in both
       directions (case F5 for the supplies). Run: the ``pa`` bench on the
       committed schematic in its short form (45 cycles, last 8) and its
       long form (150 cycles, last 20, the bench's ``run_pa`` with
       ``LONG_CYCLES`` on the same header and netlist) gave 19.9032 and
       19.9007 dBm, 3.51012 and 3.51014 V of stress and 0.1805 and 0.1804 V
       forward at tt, and 19.7389 and 19.7262 dBm, 3.62575 and 3.62581 V and
       0.2807 and 0.2802 V at fs_cold_low, within 0.013 dB and 0.6 mV.
       settle_db was at most 0.0032 dB over the seven corners in ``make
       sizing``.
   * - R8, CI budget fails on two cores
     - Ten ``pa`` runs, five ``ramp`` runs and then faults that each get one
       core and run five corners in series come to about 65 minutes at
       5 CPU-minutes a run.
     - medium
     - A post-layout ``pa`` or ``ramp`` run is capped at 2 CPU-minutes, the
       probe and the recheck included. CI and every fault use a build-only
       make target, never one that runs signoff inside a copy, and build/
       stays under 3 GB. The whole ``signoff run`` is timed on two cores
       (taskset) once the stage exists. Case F1 raised the switch fault to
       one run a corner, and case F6 to seven, which the budget still holds.
     - Partly covered. ``.ci/run`` calls ``make build``, which runs no
       signoff, before ``make test`` and ``signoff run``. Run: ``taskset -c
       0,1 bash .ci/run`` on a clean clone took 20.5 minutes at seven
       corners (make build 31 s, make test 4 min 38 s, ``signoff run``
       15 min 16 s, of which spec took 14 min 42 s, most of it the fourteen
       "rc" runs of the switched-cascode cells at 84 s to 126 s of ngspice
       CPU each at tt). Case G2 is the budget's next limit. A schematic
       ``pa`` run takes 1.5 s to 2.0 s of ngspice CPU in ``signoff run``. The
       2 CPU-minute cap of the post-layout ``pa`` run is measured with build
       step 13, and the timing of the whole stage with build step 14.
   * - R9, ramp bench steps the whole sequence at the RF step
     - ngspice takes TMAX equal to TSTEP, so a step fine enough for 915 MHz
       over a 2 us sequence takes about 100 minutes, past the bench time-out.
       A coarse step reads max \|V\| low in the RF windows.
     - medium
     - TSTEP and TMAX follow the supply ramps. The RF source is a gated PWL
       with at least 100 points a cycle, so its breakpoints force fine steps
       in the RF windows only. The bench is compared once at tt with a run at
       a TMAX of a hundredth of a cycle, within 5 mV.
     - Covered by the study "Power sequence", section "Time step". The
       bench steps the supply phases at a five-hundredth of the 1 ms ramp
       and the RF window at the carrier's 100 points a cycle, which leaves
       time points 2.7 ps apart on average, finer than a hundredth of a
       cycle (10.9 ps). 200 points a cycle move stress by 0.4 mV at
       fs_cold_low, and 300 steps a ramp agree with 500 within 0.3 mV. The
       burst's stress at tt agrees with the pa bench fed through the same
       0.1 ohm within 0.4 mV. A whole sequence at a TMAX of a hundredth of a
       cycle (3.5e8 steps) was not run. A ramp run takes 21.5 s to 25.2 s of
       ngspice CPU in ``signoff run``.
   * - R10, ground return not modelled
     - VSS carries about 80 mA DC and the stack's on-resistance is about
       4.5 ohm, so an ideal VSS overstates Pout and PAE against four 1 nH
       bond wires (1.4 ohm at 915 MHz).
     - high
     - Every bench models the pads and bond wires of OUT, VSS and VDDNOM, and
       their loss counts against the PAE row.
     - ``tests/test_sizing.py::test_vss_down_bonds_at_least_four`` and
       ``tests/test_networks.py::test_output_network_ac_matches_script`` hold
       the pads and bond wires of OUT, VSS and VDDNOM in the sizing table and
       in the network subcircuit cells/pa_networks.spice, with at least four
       VSS down-bonds.
       ``tests/test_bench.py::test_bench_deck_returns_vss_through_the_down_bonds``
       holds the bench deck to the network include, the pads instance and
       the stage on the die's VSS, with nothing else on that node but the
       output network and the 0 V substrate tie, and every VSS down-bond of
       the table from the die's VSS to the board's ground. Since build step
       10 the pads, wires and runs are one package subcircuit with the
       coupling of parallel wires (case G1), and the test holds the deck to
       it.
   * - R11, gate-resistance annotation ignores m
     - A device written with m = 2 gets one resistor for both copies, twice
       the per-finger value of the extracted netlist.
     - medium
     - Each gate gets a series resistor of R_sheet W_finger / (k L nf m), with
       the finger width read from each instance.
     - Partly covered. The cell schematics give each finger its own
       instance and write no m, and
       ``tests/test_netlist.py::test_every_instance_has_junctions`` holds
       one instance per finger with L, W, ad, as, pd and ps. The stage's own
       schematic writes each large device as one kit instance with m (never
       m on an own subcircuit), which the annotation must divide. The
       annotation and its test of one small extracted cell against its
       schematic come with build step 12.
   * - R12, no fixed n-well tie keeps a gate switch reverse biased
     - The switch from G3 to D3 sees D3 run from 0.2 V to about 6.9 V while
       G3 sits near 3.3 V, so any fixed n-well tie forward-biases one of its
       junctions. A max \|V\| probe never flags a forward bias.
     - high
     - The benches print forward_v, the largest forward bias on any MOSFET
       body junction or listed well junction, and the locked rows
       junction_forward and ramp_junction_forward hold it to 0.4 V. The
       cross-coupled pair first planned for the well does not hold (case S2).
     - Run: ``python3 benches/studies/run.py switch_well`` and
       ``switch_well_alt`` (study "Gate-switch n-well bias") show the case at
       tt. On the stage the ``pa`` bench prints forward_v over every body, well
       and tub junction, which holds 0.4 V at all seven corners on the
       schematic (0.281 V at worst, fs_cold_low), and the cells' own rows
       hold it after extraction. The ramp row comes with build step 11.
   * - R13, two steps do not fit a three-hour issue
     - The whole-stage step draws, checks and simulates about 900 fingers in
       three tubs, with a signoff run of 25 to 45 minutes, which leaves only
       a few tries.
     - low
     - The stage layout is split into a DRC-clean layout, then LVS,
       extraction with the annotation and the post-layout benches, then the
       faults. Primitives are signed off at unit sizes first and resized
       after the sizing step.
     - Covered for the primitives. ``signoff run signoff/pa_stage.toml``
       signs off four transistor cells, two isolated cells (one of 20
       fingers of 25 um), two guard rings, the matched pair, the bias
       mirror, two decoupling arrays and the two switched-cascode cells
       (drc 24 s, lvs 10 s, pex 33 s of wall time on eight cores). The split
       of the stage is build steps 12, 13 and 14.
   * - S1, tub junctions in no post-layout run
     - The p-well to deep n-well junction of a 5000 um2 tub puts 0.87 pF to
       2.02 pF on the source node over 6.6 V to 0 V of reverse bias, 0.7 to
       1.6 times the 1.23 pF of a 1000 um device (study "Deep n-well tub
       capacitance"). Magic writes each tub junction as a fixed 120 aF/um2
       capacitor, off by up to a factor of 3.4 and independent of bias, and
       its LVS netlist carries none (same study). A VDDh set on the edge of
       the stress row then passes while the real stack shares the swing
       differently.
     - high
     - Every schematic and post-layout bench adds the kit's pw2dn and ps2dn
       models to every tub with the layout's areas and perimeters, removes the
       extracted capacitors between the same nodes, and fails on a tub
       without them. The sizing uses the same junctions. The diodes count in
       forward_v, and their reverse voltage is reported against the kit's
       junction rating.
     - Run: ``python3 benches/studies/run.py tub_cap`` (study "Deep n-well
       tub capacitance", hand_check_ok = 1).
       ``tests/test_sizing.py::test_tub_junction_against_hand`` holds the
       sizing's pw2dn and ps2dn, taken from the kit's ngspice parasitics
       folder with that folder's corner multipliers. The ``pa`` and
       ``pdown`` benches add both junctions inside every isolated cell from
       the tub figures in cells/pa_stage.spice, and fail on a cell with a
       DNW port and no junctions
       (``tests/test_bench.py::test_tub_without_junctions_fails``). The
       reverse ratio is printed as junction_reverse_ratio (case F9). The tub
       annotation of extracted netlists from the GDS waits for build step
       12.
   * - S2, cross-coupled pair leaves the switch n-well undriven while the
       switch conducts
     - While D3 rises past G3 by less than a threshold, both pair devices are
       off and the p+ junctions charge the well. With 50 um switches the pair
       gave 0.834 V forward at tt, and no width tried went below 0.569 V.
       Both wells tied to G3 gave 0.347 V forward and 3.610 V stress at tt
       with 50 um switches (study "Gate-switch n-well bias" for all four
       figures). The plan's own runs over tt and the four process and
       temperature extremes, on an ideal drive, gave 0.32 V to 0.42 V with the
       gate tie. Those runs are not in the repository.
     - high
     - The well drive is a design quantity of the stack design step, chosen
       over every corner on the real stack before the cell is laid out.
       Its knobs are the two switch widths, any capacitance at G3 and the
       nodes that drive the switch gates. M4's drain-side switch needs a gate
       node that rises with the swing, because OUT exceeds VDDNOM by more than
       3.63 V.
     - Run: ``python3 benches/studies/run.py switch_well`` and
       ``switch_well_alt`` (study "Gate-switch n-well bias", tt only). On the
       real stack the study "Stack design" keeps both switch n-wells on the
       gate they drive and adds 3.8 pF from G3 to VDDNOM and 2.5 pF from G4
       to G3, which holds every junction to 0.281 V forward at all seven
       corners on the schematic. The switched-cascode cells switched_cascode_m3
       and switched_cascode_m4 carry that tie and hold their own rows at all
       seven corners after "rc" extraction (0.288 V forward at worst, section
       "Switched-cascode cell after extraction").
   * - S3, IBIAS current in the off state not counted
     - With BIAS_EN low, a 200 uA reference can still flow from IBIAS through
       the mirror to VSS, and a ``pdown`` bench that sums only the VDDh and
       VDDNOM currents reports under 5 uA.
     - medium
     - IBIAS stays connected when the stage is off, and BIAS_EN low must stop
       its current. The ``pdown`` bench feeds IBIAS from a compliance-limited
       source on VDDNOM and counts that current in current_ua.
     - Covered for the mirror. The bias_mirror cell opens its enable switch
       in series with IBIAS when BIAS_EN is low, and its own row
       mirror_off_current holds the current from VDDNOM, with IBIAS fed from
       a compliance-limited source on VDDNOM, to 1 uA on the extracted cell
       at all seven corners in ``signoff run`` (worst 0.0025 uA at
       ff_hot_high). The ``pdown`` bench of the whole stage counts the IBIAS
       current and gives 0.199 uA at worst (ff_hot_high) on the schematic.
       Its post-layout run waits for build step 13.
   * - F1, switch fault not caught at tt
     - With M3's drain-side switch removed, M3's own gate capacitance lifts
       G3, and stress stays at 3.21 V at tt and 3.52 V at worst over the five
       corners. With G3 held at VDDNOM it is 2.96 V at tt and 3.78 V at
       ff_cold_high. A fault on the tt-only row stress_tt catches neither.
     - medium
     - The patch removes both gate switches of M3 and ties G3 to VDDNOM, and
       gate_switch_removed targets spec:stress at every corner. Its seven
       runs fit the CI budget of case R8.
     - The fault gate_switch_removed, a patch to the stage's netlist writer,
       is caught by spec:stress/schematic in ``signoff run``: 4.187 V at
       ss_cold_high, with three of the seven corners over 3.63 V. It moves to
       the extracted item in build step 14.
   * - F2, the kit's combined tub diodes cannot be simulated
     - The combined library's pw2dn subcircuit carries no current at 0.6 V
       forward and 88 A at 1.0 V on 2475 um2 (DC sweep at tt), and a
       transient with it stops at 0.1 ps.
     - high
     - The benches take pw2dn, ps2dn and ps2nw from the kit's ngspice
       parasitics folder with that folder's corner multipliers.
     - ``tests/test_sizing.py::test_tub_junction_against_hand`` holds the
       sizing's pw2dn and ps2dn from the parasitics folder with its corner
       multipliers, and the ``pa`` and ``pdown`` benches load pw2dn, ps2dn and
       ps2nw from that folder with the corner's multipliers. The study decks
       ``benches/studies/switch_well.sp`` and ``switch_well_alt.sp`` already
       take ps2nw from that folder at tt.
   * - F3, M4's drain-side switch on D3 fights the G3-side switch
     - With its gate on D3 the switch turns on at the bottom of the swing,
       and a G3-side junction reaches 0.82 V to 0.84 V forward with 2 dB to
       3 dB less power.
     - medium
     - The switch has its gate on G3. The stack design study compares both
       nodes.
     - Run: study "Stack design", section "Gate drive". With the G4-to-OUT
       switch gated from D3 the G3 junction of the G4-to-G3 switch is 0.59 V
       to 0.97 V forward and Pout is 2.4 dB to 3.8 dB lower at all five
       corners of the specification of the time, so the stage keeps it on G3, and the M4 cell is drawn and
       signed off that way.
   * - F4, a single VSS bond wire costs the power rows
     - One 1 nH VSS bond wire lowered Pout by 4.5 dB to 5.6 dB and bounced
       VSS by 0.47 V.
     - high
     - VSS has at least four down-bonds, counted in the sizing table, and
       every bench models them (case R10).
     - ``tests/test_sizing.py::test_vss_down_bonds_at_least_four`` and
       ``tests/test_networks.py::test_output_network_ac_matches_script`` hold
       the down-bonds and the pads and bond wires of OUT, VSS and VDDNOM in
       the sizing table and in cells/pa_networks.spice. Run: study "Stack
       design", section "Start point". Four VSS and two VDDNOM wires cost the
       rebuilt feasibility point 2.2 dB to 4.4 dB and put up to 4.64 V
       between VDDNOM and VSS, so the second pass uses 16 VSS down-bonds and
       4 VDDNOM wires.
   * - F5, the settling test scores a near-zero supply current in dB
     - At fs, 27 C and VDDh x1.1 the mean VDDNOM current is -21 uA and moves
       by 3.3 uA over 16 cycles, which scores 1.49 dB while Pout moves
       0.005 dB. The same artefact marked VDDh 3.8 V and 3.9 V unsettled at
       ff_cold_high.
     - high
     - Each supply is judged by the change of its mean power against the
       total DC power of the measured window, within 1.16 % (0.05 dB of the
       total). Pout keeps its 0.05 dB and V(OUT) its 10 mV.
     - ``tests/test_settle.py``: a supply of -21 uA moving by 3.3 uA passes,
       the VDDh supply moving by 0.06 dB, -0.06 dB or -0.07 dB fails, a
       supply that changes sign on a current of the VDDh supply's size fails,
       a missing supply wave or a supply without a voltage fails, and each
       quantity is tried just inside and just past its limit in both
       directions. Run: ``make sizing`` at seven corners. At 3.8 V and 3.9 V
       the old score gave VDDNOM 0.060 dB and 0.277 dB at ff_cold_high (mean
       -265 uA and +57 uA) where its power moves by 0.002 % of the total,
       so those points were the test's artefact. Every point from 3.1 V to
       4.5 V settles, and the window is 3.5 V to 4.3 V (study "Stack
       design", section "Ceiling and VDDh").
   * - F6, the worst stress and the least Pout lie outside the five corners
     - Stress 3.626 V at fs, -40 C, VDDh x0.9, res and cap low, and Pout
       17.55 dBm at ss, 105 C, VDDh x0.9, res and cap low, against 3.581 V
       and 17.99 dBm at the five corners.
     - high
     - Both points are corners of the specification (fs_cold_low and
       ss_hot_low_rclow), and every bench, own row and table runs at seven
       corners.
     - ``signoff run``: every row prints at seven corners. On the schematic
       stress is 3.6258 V at fs_cold_low (4.2 mV of margin) and Pout
       17.54 dBm at ss_hot_low_rclow. ``make sizing`` records both corners in
       ``stack.corner`` and the VDDh sweep, and
       ``tests/test_stack.py::test_table_records_the_second_pass`` holds the
       table's corners to those of the limits file.
   * - F7, the feasibility deck overstated the switch well
     - The reference deck gave each switch n-well the perimeter of one strip
       as long as the whole switch (3011 um where the drawn well has
       164 um), and its sidewall held G3 up (0.192 V forward against the
       project's 0.491 V on the same point).
     - medium
     - The project's figure stands. The drawn switch well is a design
       quantity of the cascode cell.
     - Covered by case F8: the notes give the drawn well and a test holds
       them to the GDS.
   * - F8, switch well notes do not match the drawn well
     - The cascode cell draws one n-well under both switches, while its
       schematic noted two (2677 um2 and 303 um against 3502 um2 and 237 um
       drawn for the M3 cell).
     - high
     - The notes give the wells as drawn, with the figures taken from the
       primitive's own geometry. Every drawn n-well to the substrate is
       noted (the pfet cells, the n guard ring, the mirror), and so is the
       tub's n-well ring where it reaches past the deep n-well.
     - ``tests/test_well_notes.py`` draws every cell of design/cells.toml,
       measures each n-well, isolated p-well and deep n-well on its GDS by
       net, and holds the notes to them within 1 %, with as many notes as
       drawn junctions of each kind. It fails on a note 1.1 % off either
       way, a missing, duplicated or unreadable note, a note on the wrong
       net, and a tub outline whose overhang is not noted. The bench reads
       the notes of every cell that the netlist defines. Run: with every
       note change of this case and the cascode drive written again from
       the changed stage, forward_v at tt moved from 0.2413 V to 0.2412 V
       (M3 cell, extracted), from 0.1010 V to 0.1014 V (M4 cell, extracted)
       and from 0.1811 V to 0.1805 V (stage, schematic).
   * - F9, reverse voltage of the tub and well diodes held by nothing
     - The G4 switch well reaches 7.66 V of reverse bias at ff_cold_high and
       M4's tub 7.44 V, which no figure reported. The kit's models give
       breakdown voltages of 16.38 V to 16.95 V.
     - medium
     - The ``pa`` bench and both cascode benches print
       junction_reverse_ratio, the largest reverse voltage of a tub or well
       diode over the bv of its model in the kit's parasitics folder. Own
       rows cascode_m3_reverse and cascode_m4_reverse hold the cells to 0.8.
       The stage prints it through the stretch row junction_reverse, and a
       goal holds its schematic figure to 0.8, because a binding row on a
       stage without a layout would need a pending row that the locked list
       does not have.
     - ``tests/test_reverse.py``: one pw2dn diode at 7.5 V of reverse bias
       in ngspice gives 7.5 V and 0.4579 (7.5 / 16.38), a model card without
       bv, with bv twice or with bv not a number fails, and the worst ratio
       is picked in either order. The recheck recomputes the ratio from the
       raw file within 0.001. Run: ``signoff run`` gives 0.455 at worst for
       the stage (the G4 switch well at 7.67 V, ff_cold_high), 0.349 for the
       M3 cell and 0.409 for the M4 cell, all at or under 0.8.
   * - G1, bond wires without coupling, wiring to the pads missing
     - Sixteen 1 mm VSS wires at 100 um pitch couple at k = 0.36 between
       neighbours and act as 156 pH, not 62.5 pH. With that coupling the
       schematic reaches 3.80 V to 4.27 V of stress at five corners, worst
       on the VDDNOM decoupling.
     - high
     - The sizing table holds a pad plan with wire geometry, the benches
       write the coupling matrix and the on-chip runs to the pads, and the
       supply and package step chooses the pads, the VDDNOM feed and the
       decoupling at seven corners before the layout.
     - Covered on the schematic. ``tests/test_package.py`` holds the self
       and mutual inductances to hand figures (0.4186 nH for two 1 mm wires
       at 100 um pitch in free space, k = 0.342 between neighbouring
       down-bonds over the paddle), the coupling matrix to symmetry and
       every k under 1 in magnitude, and the written K elements to the matrix. The benches run
       the stage inside the package subcircuit with the runs from its ports
       to its pads. Run: ``make sizing`` and the study "Supply and package"
       at seven corners. The stack of build step 9 on this model reached
       3.78 V to 4.05 V. The chosen supply (short, wide runs, 60 pF with
       40 pF behind 5 ohm, alternating VSS and VDDNOM pads) holds every row,
       3.573 V at worst (ss_cold_high). Case G1's 156 pH over a ground plane
       is not reproduced: the model gives 94.8 pH at G1's geometry, because
       the image cancels the far couplings.
   * - G2, the full "rc" netlist is ten times over the CPU budget
     - The "rc" extraction of the M3 cascode cell has 9824 resistors for 175
       fingers, and its 12-cycle bench took 84.3 s of ngspice CPU, about
       16 CPU-minutes for a 45-cycle ``pa`` run of the stage.
     - high
     - The post-layout netlist form is decided on the cascode cell before
       the floorplan and compared with a fine-spread reference within
       0.1 dB and 10 mV, with its CPU time measured.
     - Not covered yet. Build step 12. ``signoff run`` still runs the
       cascode cells' "rc" netlists at seven corners (84 s and 126 s of
       ngspice CPU at tt for M3 and M4).
   * - G3, the first RF cycles after an abrupt enable break the stress and
       forward rows
     - From the bench's start state, cycles 1 and 2 reach 3.733 V at
       fs_cold_low and forward bias 0.493 V at ff_hot_high. An envelope
       ramped over 20 cycles gives 3.6295 V at fs_cold_low.
     - high
     - The sequencer ramps the RF envelope over a number of cycles held in
       the sizing table, chosen with margin, and the datasheet states it.
     - Covered by the study "Power sequence", section "RF envelope ramp",
       and by the rows ramp_stress and ramp_junction_forward at seven
       corners. With the present stage an abrupt enable reaches 3.557 V at
       ss_cold_high and 0.502 V forward at fs_cold_low. The first cycles'
       junctions hold 0.4 V from between 8 and 20 cycles, and the table's 48
       cycles (``supply.rf_ramp_cycles``) leave the worst junction to the
       power-up, 0.383 V at fs_cold_low.
   * - G4, the BIAS_EN edge lifts the floating IBIAS node
     - A 1 ns BIAS_EN edge puts 3.895 V at tt and 4.142 V at fs_cold_low on
       the drain-to-body pair of the mirror's enable switch.
     - high
     - The benches model the IBIAS pad, and the mirror holds IBIAS with
       capacitance of its own, tested at the dac_bridge's edge in the
       ``ramp`` bench.
     - Covered. The IBIAS and BIAS_EN pads carry 0.178 pF each to VSS in
       the package subcircuit, with their wires and runs, in every bench.
       The ``ramp`` bench drives BIAS_EN's lead from the sequencer's
       dac_bridge with its 1 ns edges, and the drain-to-body pair of the
       enable switch reaches 3.303 V at tt and 3.317 V at worst
       (ff_cold_high) in ``signoff run``, on the falling edge. The mirror has
       no IBIAS capacitance of its own, because the pad's was enough.
   * - G5, wires sized against current density rated at 90 C
     - The kit's current-density figures are given at 90 C. At 105 C
       Black's equation allows 0.57 to 0.64 of them, so wires sized at the
       rated figure run 1.6 to 1.8 times over.
     - medium
     - Each high-current wire is sized for the largest ratio of current to
       derated density over the corners, and the datasheet gives the table.
     - Not covered yet. Build step 13.
   * - H1, the bias wait ends before BIAS and VDDh have settled
     - IBIAS charges the 100 pF DC block of the input network as well as the
       BIAS capacitor, 0.74 us by hand, and VDDh still has 27 % of its ramp
       to go at the highest corner when it passes its power-good level. A
       wait of 8 clocks started the burst with BIAS at 0.63 V of 1.10 V.
     - high
     - The bias wait is a 13-bit counter of 8192 clocks (286.5 us), longer
       than VDDh's remaining ramp and twice the charge time (274.2 us), and
       the sizing table holds all three.
     - ``tests/test_ramp.py::test_bias_wait_covers_vddh_settling_and_the_bias_charge``
       and ``tests/test_sequencer.py::test_counter_alone_ends_the_bias_wait``.
   * - H2, fast supply ramps forward-bias the stack's junctions
     - With VDDh at 0 V, VDDNOM's ramp pulls D3 above OUT through SA3's gate
       capacitance and leaves the G3 switch well behind VDDNOM, and both
       charge through junctions. A 0.5 us ramp gives 0.597 V forward at
       fs_cold_low.
     - high
     - The regulators ramp in 1 ms (``supply.ramp_s``), and the datasheet
       states it as a requirement. The worst junction is then 0.383 V at
       fs_cold_low (M4's body to drain, during VDDNOM's ramp), 17 mV under
       the row, at seven corners. At ten corners it is 0.392 V at
       ss_cold_high_rclow (SA3's source to its n-well), 8 mV under the row.
       Bleed resistors across the stacked devices, which would hold
       D3 to OUT at power-up, were not tried.
     - Study "Power sequence", section "Supply ramp time", and the row
       ramp_junction_forward at ten corners in ``signoff run``.
   * - H3, ngspice stops with too small a time step
     - With an analog clock, or with fine steps as VDDNOM passes 0.6 V to
       0.8 V at the cold corners or at BIAS_EN's falling edge, ngspice stops
       the ramp run. No single device was found to cause it.
     - medium
     - The sequencer's clock is digital (``d_osc``), the control script
       keeps the pa bench's truncation tolerance (``xtrtol=7``), and the
       bench steps at 500 points a ramp and 100 an RF cycle, which finish at
       all seven corners. A stopped run fails the bench. A mismatch sample or
       a new corner may still stop it.
     - Study "Power sequence", section "Time step", lists the six stopped
       runs and the options that let two of them finish.
   * - H4, the pa bench's ideal supplies overstate the ripple
     - The pa bench feeds VDDNOM from an ideal source at the board, and the
       ramp bench through 0.1 ohm, which takes 18.6 mV off the stress on the
       VDDNOM decoupling at tt.
     - low
     - None. The pa bench stays the pessimistic one, and the two agree
       within 0.4 mV with the same resistance.
     - Study "Power sequence", section "Agreement with the pa bench".
   * - D1, the documents leave both supplies unbounded
     - A 0.15 ohm regulator or 1.5 ms soft start aborts the sequence, and
       VDDNOM 5 % high fails the stress row.
     - high
     - The requirements bound both supplies.
     - Not covered. No bench varies them.

Planted faults
--------------

Each fault is a patch in tests/faults/ that ``signoff run`` applies to a
copy of the project before ``make build`` (``make netlists`` for
gate_switch_removed, whose target reads the committed schematic, and no
build for vddh_first, whose sequencer the ``ramp`` bench reads as it is). The table gives what catches it
and what the other checks do with the same fault, from ``signoff run
signoff/pa_stage.toml`` on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Fault
     - Patch
     - Caught by
     - Other checks on the same fault
   * - finger_strap_open
     - The second finger of every transistor cell gets no poly contact at
       either end, so its gate is left unconnected.
     - lvs of fet_n_w10_nf4 (an unmatched gate net)
     - DRC stays clean. The netlist writer is not patched, because a
       schematic that followed the opened finger would match the layout and
       LVS would pass.
   * - finger_strap_one_end
     - The second finger loses its poly contact at the top end only.
     - ``make check-straps`` (``not contacted at both ends``)
     - LVS passes, because the finger is still joined to G through its
       other end. DRC stays clean.
   * - gate_switch_removed
     - The stage's netlist writer leaves out both gate switches of M3 and
       ties G3 to VDDNOM.
     - spec:stress/schematic (4.187 V at ss_cold_high)
     - The stage has no layout yet, so only its schematic rows see it.
   * - vddh_first
     - The sequencer's enable wires for VDDNOM and VDDh are swapped at their
       dac_bridge, so that VDDh comes up and VDDNOM never does.
     - spec:ramp_stress/schematic (4.463 V at ff_hot_high, SB3's gate to
       source, and over 3.63 V at six of the seven corners)
     - The sequence stops in vddnom_up, so ramp_sequence would fail too
       (``signoff sim`` at ss_cold_high on the patched copy).
       The stage has no layout yet, so only its schematic rows see it.
   * - dnw_dropped
     - The isolated p-well primitive draws no deep n-well.
     - ``make check-isolation`` (``no deep n-well under``)
     - DRC, LVS and extraction all pass on the isolated cells. Magic merges
       the p-well into the substrate, so the extracted netlist loses its
       ``untied_substrate`` node, and the S to DNW capacitor becomes the
       n-well ring to substrate capacitance (13.2 fF against 8.1 fF with the
       tub, on iso_n_w5_nf2). Only the own check shows the fault.

Switched-cascode cell after extraction
--------------------------------------

The cascode bench drives each switched-cascode cell with one period of the
stage's node voltages at tt (garst/bench/cascode_drive.csv, written by
``python -m garst.bench.drive`` from the ``pa`` bench and refreshed by ``make
sizing``), feeds its source through a stand-in for the device below it, and
measures the cell's own devices with the ``pa`` bench's probe, its tub and
switch-well junctions included. At tt the schematic run (``signoff sim
signoff/pa_stage.toml cascode_m3 --corner tt --schematic``, and the same for
m4) and the "rc" extraction in ``signoff run`` give the following.

.. list-table::
   :header-rows: 1

   * - Cell
     - Forward bias, schematic
     - Forward bias, extracted
     - Stress, schematic
     - Stress, extracted
     - Reverse ratio
   * - switched_cascode_m3
     - 0.181 V, REF side of switch A
     - 0.241 V, a cascode finger against its p-well
     - 2.635 V, gate of switch A to its REF side
     - 2.623 V
     - 0.349, the tub's n-well overhang at 5.88 V
   * - switched_cascode_m4
     - 0.083 V, REF side of switch A
     - 0.101 V, a cascode finger against its p-well
     - 2.040 V, gate to source of the cascode
     - 2.055 V
     - 0.408, the switch n-well at 6.87 V

The extracted cells hold their rows at all seven corners, with 0.288 V of
forward bias (ff_cold_high) and 2.624 V of stress (fs_cold_low) at worst for
M3, and 0.127 V (ff_cold_high) and 2.086 V (ss_cold_high) for M4. The
reverse ratio is 0.349 for M3 at every corner, because the drive is the
stage's waveform at tt whatever the corner, and at most 0.409 for M4. The
forward bias rises by 0.060 V (M3) and 0.018 V (M4) after extraction and
moves to the cascode's own junctions. The extraction adds 9822 (M3) and
11489 (M4) resistors, and the p-well of each tub sits at the potential of its
tap ring, which the cell ties to the source at the ring's sides. When the
cascode carries the stack's peak current the drop along the source straps
lifts some source fingers above that ring, and the extracted netlist, which
gives the ring and each finger's source their own nodes, shows it as a
forward bias that the schematic cannot have. Stress changes by 12 mV to
15 mV, because the drain is driven by an ideal source and the pairs move only
by the drops in the wiring. How the extracted figure depends on where the
coupling capacitance sits on a net is case G2's, for build step 12.
