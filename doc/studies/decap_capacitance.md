# MIM decoupling capacitance

The decoupling array (`garst.primitives.decap`) places square sky130_fd_pr__cap_mim_m3_1 units in columns and rows. Every unit's capm top plate carries a full field of via3 at the minimum pitch, and one met4 sheet covers all the plates and ends in a TOP strap above the array. All the bottom plates are one met3 sheet, which ends in a BOT strap below the array. This study compares the capacitance of the two drawn cells, decap_mim_g2 and decap_mim_vddnom, from the kit's coefficients, from the schematic and from the extracted netlist, at tt and 27 C. The build draws both cells with 25 um units from the sizing table's [decoupling] section, decap_mim_g2 from `g2_farad` (20 pF) and decap_mim_vddnom from `vddnom_farad` (10 pF).

## Ports

| port | layer | place |
|---|---|---|
| TOP | met4 (label 71/5, pin 71/16) | strap of 2 um along the top edge, beyond the met3 sheet |
| BOT | met3 (label 70/5, pin 70/16) | strap of 2 um along the bottom edge, clear of every capm plate |

The BOT label must not sit over capm, because Magic reads met3 under capm as the top plate.

## Rules

| rule | value (um) | use |
|---|---|---|
| capm.1 | 1.0 | smallest unit side |
| capm.2a | 0.84 | gap between units |
| capm.3 | 0.14 | met3 beyond the outer plates |
| capm.4 | 0.14 | capm beyond each via3 |
| via3.1, via3.2 | 0.2, 0.2 | via3 size (also its largest in the KLayout deck) and spacing |
| m4.3 | 0.065 | met4 beyond each via3, met with 0.14 or more |

Because the units share one bottom plate, the 1.2 um spacing of capm.2b between separate bottom plates does not apply. The KLayout deck drops its capm.2b markers where met3 fills the gap. Trial arrays were drawn with a gap of 0.83 um, a met3 enclosure of 0.13 um and a via3 enclosure of 0.13 um, and their DRC runs failed capm.2a, capm.3 and capm.4 in both the KLayout deck and Magic's full rules. A 2 x 2 array of 1.0 um units, a single 30 um unit and a row of three 12.345 um units passed DRC and LVS. These trial runs used a scratch configuration and script that are not kept.

The unit side is limited to 30 um. The model is not binned, so this limit is taken from the largest side that the kit's MIM generator in Magic draws (wmax and lmax of sky130_fd_pr__cap_mim_m3_1 in sky130A.tcl).

## Kit model

The tt section of `sky130.lib.spice` loads `continuous/models_capacitors.spice`, where the unit is a plain capacitor of sw_cap_mim_ca (W + dw)(L + dw), with dw = sw_cap_mim_dw. The model has no separate perimeter coefficient. Expanding the product gives an area term, a perimeter term of sw_cap_mim_ca dw / 2 per um of perimeter, and a constant.

| parameter file | sw_cap_mim_ca (fF/um2) | sw_cap_mim_dw (um) | perimeter term (fF/um) | 25 um unit (pF) |
|---|---|---|---|---|
| parameters_cap_nom.spice | 2.00 | 0.150 | 0.150 | 1.26505 |
| parameters_cap_high.spice | 2.23 | 0.245 | 0.273 | 1.42120 |
| parameters_cap_low.spice | 1.78 | 0.055 | 0.049 | 1.11740 |

Note that the older model in `libs.ref` (camimc 2.00 fF/um2, cpmimc 0.19 fF/um) and the capacitance shown by the kit's xschem symbol differ from these figures. Sign-off simulates the combined library, so the sizing uses it. The ss and ff process corners keep parameters_cap_nom.spice, and only the sections that move the passives (hh, hl, lh, ll) load the high or low files.

## Cells

The unit side is 25 um. The build takes the fewest units that hold the table's figure at the nominal corner, in an array at most twice as wide as tall. 16 units and 8 units cover the table's 20 pF and 10 pF with 1.2 % to spare, and both arrays stay square or two to one.

| cell | asked (pF) | array | units | nominal (pF) | cap high (pF) | cap low (pF) | area (um2) |
|---|---|---|---|---|---|---|---|
| decap_mim_g2 | 20 | 4 x 4 | 16 | 20.241 | 22.739 | 17.878 | 10979 |
| decap_mim_vddnom | 10 | 4 x 2 | 8 | 10.120 | 11.370 | 8.939 | 5666.3 |

The nominal, high and low columns are hand figures from the table above. The areas are the figures area_um2 that the sign-off run `signoff run signoff/pa_stage.toml` writes into build/signoff/pa_stage/report.json. At the low capacitance corner both cells fall 10.6 % short of the table. The sizing table asks for its figure at the nominal corner only.

The sign-off run (DRC, LVS, extraction with "c") passed for both cells. LVS matched 16 and 8 devices and both ports. The extraction reported 1062 fF of wiring for decap_mim_g2 and 542.4 fF for decap_mim_vddnom (figures wiring_fF of the same report).

## Capacitance of the drawn arrays

Each figure is C = -Im(I)/omega at 915 MHz, with 1 V of AC on TOP and BOT at AC ground, at tt and 27 C. The hand figure (a) is the unit count times 2.00 fF/um2 x 25.15 um x 25.15 um. The runs (b) and (c) are the AC commands below, which write their decks into build/studies/decap/CELL/schematic and build/studies/decap/CELL/extracted.

| cell | (a) hand (pF) | (b) schematic (pF) | (c) extracted (pF) | (b) against (a) | (c) against (a) |
|---|---|---|---|---|---|
| decap_mim_g2 | 20.24072 | 20.2407 | 21.1528 | +0.000 % | +4.51 % |
| decap_mim_vddnom | 10.12036 | 10.1204 | 10.5824 | +0.000 % | +4.56 % |

The rest of this section takes decap_mim_vddnom apart, and decap_mim_g2 follows the same pattern. The hand figure splits into 8 x (1250 fF of area, 15.0 fF of perimeter at 0.15 fF/um over 100 um, and 0.045 fF). The schematic run evaluates the same expression, so (a) and (b) agree to the six digits that ngspice prints. The test `tests/test_decap.py::test_schematic_capacitance_matches_hand` repeats this comparison with a 2 % limit.

Each extracted netlist holds the same units as its schematic and three wiring capacitors.

| element | nodes | decap_mim_vddnom (fF) | decap_mim_g2 (fF) | effect on (c) |
|---|---|---|---|---|
| Cw0 | BOT, TOP | 449.79 | 896.07 | adds in full |
| Cw2 | TOP, substrate | 12.25 | 15.98 | adds in full, because the netlist ties the substrate to ground through 1 milliohm |
| Cw1 | BOT, substrate | 80.33 | 150.29 | none here, because BOT is at AC ground |

For decap_mim_vddnom the 462.0 fF difference between (c) and (b) is Cw0 plus Cw2, and for decap_mim_g2 the 912.1 fF difference is the same sum. In decap_mim_vddnom the substrate adds only Cw2, 0.12 % of (b), which comes from the met4 TOP strap where no met3 lies under it. Cw1 is the met3 sheet to the substrate and loads BOT in the stage.

Most of Cw0 is not real. Magic's rule `defaultoverlap allm4 metal4 allm3 metal3 84.03` (aF/um2) gives 439.2 fF over the 5226.5 um2 where the met4 sheet overlaps the met3 sheet, and the remaining 10.6 fF is left to the edge rules. Magic keeps capm in its own plane (cap1), outside the order between metal3 and metal4, so it does not shield met4 from met3 across the 5000 um2 of the plates. In the process the capm plate, which is TOP, lies between the two metals there. About 420 fF of Cw0, 4.2 % of the cell's capacitance, is therefore counted twice, and only the 19 fF over the gaps and margins plus the edge terms is wiring. A post-layout bench that uses this netlist sees about 4 % more decoupling than the layout gives. A sparser met4 over the plates would not help, because every met4 edge over met3 adds 70.52 aF/um in the same rules.

## Commands

You run these from the repository root, with `$PDK_ROOT` and `$PDK` set. `make build` draws both cells from design/cells.toml and the sizing table into build/gds and build/cells. `signoff extract` writes the netlists that sign-off simulates into build/extracted. Each AC command writes its deck with the kit's model lines into the folder given by `--run` and prints `c_farad`. The figures (b) and (c) above come from the four AC commands below.

```
make build
signoff extract signoff/pa_stage.toml decap_mim_vddnom decap_mim_g2
.venv/bin/python -m garst.primitives.decap build/cells/decap_mim_vddnom.spice decap_mim_vddnom --run build/studies/decap/decap_mim_vddnom/schematic
.venv/bin/python -m garst.primitives.decap build/extracted/decap_mim_vddnom.spice decap_mim_vddnom --run build/studies/decap/decap_mim_vddnom/extracted
.venv/bin/python -m garst.primitives.decap build/cells/decap_mim_g2.spice decap_mim_g2 --run build/studies/decap/decap_mim_g2/schematic
.venv/bin/python -m garst.primitives.decap build/extracted/decap_mim_g2.spice decap_mim_g2 --run build/studies/decap/decap_mim_g2/extracted
.venv/bin/python -m pytest -q tests/test_decap.py
```

The cells are signed off with the rest of the library by `signoff run signoff/pa_stage.toml`. Each AC run takes about 4 s, the extraction about 1 s and the tests about 5 s.

## What was not run

Only tt at 27 C was simulated. The cap high and cap low figures are hand figures from the parameter files. No run covered mismatch, the resistance of the plates and vias (the extraction was run with "c", and the model has no series resistance), the capacitance of the array against the frequency, or the array in the stage. The density and antenna rules were not run, and no post-layout bench uses the array yet.
