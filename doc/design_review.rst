Design review
=============

This table holds every case raised against the stage plan: R1 to R13 by the
design review, S1 to S3 by its second review and F1 to F4 by the schematic
feasibility run. Each row gives the failing case, its severity, the fix that
the plan now carries, and the test or run that covers it. A severity is high
where the case lets a wrong design pass or makes the stage fail its rows,
medium where it costs a check, a fault or the CI budget, and low where it
costs only schedule. A row counts as covered only where the named test or run
exists and passes. A row that is not covered yet names the step of the section
"Build order" of "Garst architecture" that brings its cover. The tests in
``tests/test_sizing.py`` and ``tests/test_networks.py`` come with build step 2
and cover only the part of a row that the sizing can hold, so the rest of such
a row names its later step.

No case eased a requirement. The design review added the locked rows
stress_tt, ramp_sequence, junction_forward and ramp_junction_forward, which
only tighten the specification.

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
       build step 10.
   * - R2, switched cascodes take almost none of the swing
     - Near the output peak the stack carries almost no current, so M3 and
       M4, diode-connected through their switches, drop a few hundred
       millivolts and M2 takes the rest. A naive stack put 4.3 V on M2 and
       5.1 V on a gate switch.
     - high
     - VDDh is the largest value that holds every terminal pair, switches
       included, to 3.63 V and every junction to 0.4 V forward at all five
       corners, and the device ratios are chosen so that the swing is shared.
       The sizing table records each pair's expected peak.
     - Covered on the schematic. The second pass of ``make sizing`` runs the
       stack of the study "Stack design" at every corner, records each
       terminal pair's simulated peak over the corners (``stack.peak_v``) and
       sweeps nominal VDDh for the window in which every row holds (3.3 V to
       4.3 V, nominal 4.1 V).
       ``tests/test_sizing.py::test_table_is_current`` holds the table current.
       The worst pair at every corner is VDDNOM to VSS across the decoupling
       (3.581 V at ff_cold_high), and the stack's own worst pairs stay below
       it. The post-layout check waits for build step 10.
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
     - Not covered yet. No fault is planted, so signoff/pending holds only a
       garst:fault row for each of the five. Each fault is planted on its
       schematic item with the part that it guards, and build step 11 moves
       every fault to its extracted item.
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
       resonance stated. The fault itself waits for build step 8, the
       sequencer and the ``ramp`` bench.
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
       sequence_done and the case without power-good wait for build step 8.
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
       stage itself waits for build step 5.
   * - R7, settling test cannot see a slow tail
     - In the trial Pout moved 0.07 dB between 50 ns and 120 ns. Two windows
       4.4 ns apart see about 0.014 dB of a 20 ns tail and pass.
     - medium
     - The run starts from a DC solution at the operating point (choke
       current, coupling capacitors, bias). settle_db compares the measured
       window with one ending 16 cycles earlier, on Pout, both supply currents
       and the mean of V(OUT), and fails beyond 0.05 dB or 10 mV.
     - ``tests/test_analysis.py::test_settling_limits`` fails a tail that
       moves Pout by 0.07 dB between the windows. Run: the ``pa`` bench at tt
       on the first-pass schematic in its short form (45 cycles, last 8,
       ``signoff run``) and long form (150 cycles, last 20,
       ``python -m garst.bench pa --long`` on the same header and netlist)
       gave 15.5771 and 15.5746 dBm, 5.0162 and 5.0151 V of stress and
       0.4700 and 0.4699 V forward, within 0.0025 dB and 1.1 mV. settle_db
       was 0.030 dB (short) at tt and at most 0.030 dB over the five corners.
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
       five runs, which the budget still holds.
     - Partly covered. ``.ci/run`` calls ``make build``, which runs no
       signoff, before ``make test`` and ``signoff run``. Run: ``taskset -c
       0,1 bash .ci/run`` on a clean clone took 11.5 minutes (make build
       22 s, make test 2 min 32 s, ``signoff run`` 8 min 35 s, most of it the
       ten "rc" runs of the switched-cascode cells at 67 s to 107 s of ngspice
       CPU each). A schematic ``pa`` run takes 1.3 s of ngspice CPU. The
       2 CPU-minute cap of the post-layout ``pa`` run is measured with build
       step 10, and the timing of the whole stage with build step 11.
   * - R9, ramp bench steps the whole sequence at the RF step
     - ngspice takes TMAX equal to TSTEP, so a step fine enough for 915 MHz
       over a 2 us sequence takes about 100 minutes, past the bench time-out.
       A coarse step reads max \|V\| low in the RF windows.
     - medium
     - TSTEP and TMAX follow the supply ramps. The RF source is a gated PWL
       with at least 100 points a cycle, so its breakpoints force fine steps
       in the RF windows only. The bench is compared once at tt with a run at
       a TMAX of a hundredth of a cycle, within 5 mV.
     - Not covered yet. Build step 8, the sequencer and the ``ramp`` bench
       with its comparison at tt.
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
       VSS down-bonds. The ``pa`` and ``pdown`` benches include that
       subcircuit with the die's VSS behind its 16 down-bonds
       (``tests/test_bench.py::test_pa_bench_prints_every_figure``).
   * - R11, gate-resistance annotation ignores m
     - A device written with m = 2 gets one resistor for both copies, twice
       the per-finger value of the extracted netlist.
     - medium
     - Each gate gets a series resistor of R_sheet W_finger / (k L nf m), with
       the finger width read from each instance.
     - Partly covered. The netlist writer gives each finger its own instance
       and writes no m, and ``tests/test_netlist.py::test_every_instance_has_junctions``
       holds one instance per finger with L, W, ad, as, pd and ps. The
       annotation and its test of one small extracted cell against its
       schematic come with build step 10.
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
       and tub junction, which holds 0.4 V at all five corners on the
       schematic (0.228 V at worst), and the cells' own rows hold it after
       extraction. The ramp row comes with build step 8.
   * - R13, two steps do not fit a three-hour issue
     - The whole-stage step draws, checks and simulates about 900 fingers in
       three tubs, with a signoff run of 25 to 45 minutes, which leaves only
       a few tries.
     - low
     - The stage layout is split into a DRC-clean layout, then LVS,
       extraction with the annotation and the post-layout benches, then the
       faults. Primitives are signed off at unit sizes first and resized
       after the sizing step.
     - Covered for the primitives apart from the switched-cascode cell.
       Build steps 1, 3 and 4 sign off four transistor cells, two isolated
       cells (one of 20 fingers of 25 um), two guard rings, the matched pair,
       the bias mirror and two decoupling arrays with ``signoff run
       signoff/pa_stage.toml`` (drc, lvs and pex), in 16 s of wall time on
       this machine. The split of the stage is build steps 9, 10 and 11.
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
       (``tests/test_bench.py::test_tub_without_junctions_fails``). The tub
       annotation of extracted netlists waits for build step 10.
   * - S2, cross-coupled pair leaves the switch n-well undriven while the
       switch conducts
     - While D3 rises past G3 by less than a threshold, both pair devices are
       off and the p+ junctions charge the well. With 50 um switches the pair
       gave 0.834 V forward at tt, and no width tried went below 0.569 V.
       Both wells tied to G3 gave 0.347 V forward and 3.610 V stress at tt
       with 50 um switches (study "Gate-switch n-well bias" for all four
       figures). Over tt and the four process and temperature extremes on an
       ideal drive the gate tie gives 0.32 V to 0.42 V (section "The stage"
       of "Garst architecture").
     - high
     - The well drive is a design quantity of the stack design step, chosen
       over all five corners on the real stack before the cell is laid out.
       Its knobs are the two switch widths, any capacitance at G3 and the
       nodes that drive the switch gates. M4's drain-side switch needs a gate
       node that rises with the swing, because OUT exceeds VDDNOM by more than
       3.63 V.
     - Run: ``python3 benches/studies/run.py switch_well`` and
       ``switch_well_alt`` (study "Gate-switch n-well bias", tt only). On the
       real stack the study "Stack design" keeps both switch n-wells on the
       gate they drive and adds 3.8 pF from G3 to VDDNOM and 2.5 pF from G4
       to G3, which holds every junction to 0.228 V forward at all five
       corners on the schematic. The switched-cascode cells switched_cascode_m3
       and switched_cascode_m4 carry that tie and hold their own rows at all
       five corners after "rc" extraction (0.288 V forward at worst, section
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
       at all five corners in ``signoff run`` (worst 0.0025 uA at
       ff_hot_high). The ``pdown`` bench of the whole stage comes with build
       step 5.
   * - F1, switch fault not caught at tt
     - With M3's drain-side switch removed, M3's own gate capacitance lifts
       G3, and stress stays at 3.21 V at tt and 3.52 V at worst over the five
       corners. With G3 held at VDDNOM it is 2.96 V at tt and 3.78 V at
       ff_cold_high. A fault on the tt-only row stress_tt catches neither.
     - medium
     - The patch removes both gate switches of M3 and ties G3 to VDDNOM, and
       gate_switch_removed targets spec:stress at all five corners. Its five
       runs fit the CI budget of case R8.
     - The fault gate_switch_removed, a patch to the stage's netlist writer,
       is caught by spec:stress/schematic in ``signoff run``: 4.186 V at
       ss_cold_high, with three of the five corners over 3.63 V. It moves to
       the extracted item in build step 11.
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
       corners, so the stage keeps it on G3, and the M4 cell is drawn and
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

Planted faults
--------------

Each fault is a patch in tests/faults/ that ``signoff run`` applies to a
copy of the project before ``make build`` (``make netlists`` for
gate_switch_removed, whose target reads the committed schematic). The table gives what catches it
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
     - spec:stress/schematic (4.186 V at ss_cold_high)
     - The stage has no layout yet, so only its schematic rows see it.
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
stage's node voltages at tt (tests/cases/cascode_drive.csv, written by
tests/cases/cascode_drive.py from the ``pa`` bench), feeds its source through
a stand-in for the device below it, and measures the cell's own devices with
the ``pa`` bench's probe, its tub and switch-well junctions included. At tt
the schematic run (``python -m garst.bench cascode`` on the cells' schematics in cells) and the
"rc" extraction in ``signoff run`` give the following.

.. list-table::
   :header-rows: 1

   * - Cell
     - Forward bias, schematic
     - Forward bias, extracted
     - Stress, schematic
     - Stress, extracted
   * - switched_cascode_m3
     - 0.181 V, REF side of switch A
     - 0.241 V, a source finger of the cascode against its p-well
     - 2.623 V, gate of switch A to its REF side
     - 2.611 V, the same pair
   * - switched_cascode_m4
     - 0.079 V, REF side of switch A
     - 0.101 V, a source finger of the cascode against its p-well
     - 2.042 V, gate to source of the cascode
     - 2.057 V, the same pair

The extracted cell holds its rows at all five corners, with 0.288 V of
forward bias and 2.611 V of stress at worst for M3 (ff_cold_high and
ff_hot_high) and 0.127 V and 2.087 V for M4 (ff_cold_high and
ss_cold_high). The forward bias rises by 0.060 V (M3) and 0.022 V (M4)
after extraction and moves to the cascode's own source junction. The
extraction adds 9824 (M3) and 11491 (M4) resistors, and the p-well of each
tub sits at the potential of its tap ring, which the cell ties to the source
at the ring's sides. When the cascode carries the stack's peak current the
drop along the source straps lifts some source fingers above that ring, and
the extracted netlist, which gives the ring and each finger's source their
own nodes, shows it as a forward bias that the schematic cannot have. The
switch junctions that set the schematic figure change by less than that.
Stress changes by 12 mV to 15 mV on the same pairs, because the drain is
driven by an ideal source and the pairs move only by the drops in the
wiring.
