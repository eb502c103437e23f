# Deep n-well tub capacitance

M2, M3 and M4 each sit in an isolated p-well inside a deep n-well, with the body tied to the source. Every tub therefore carries two junctions. The p-well to deep n-well junction hangs from the device's source node to the deep n-well tie, and the deep n-well to substrate junction hangs from the tie to VSS. This study sizes both junctions from the kit's models for a tub of 5000 um2, compares them with the capacitance of a 1000 um nfet_g5v0d10v5, and shows what Magic's extraction writes for a tub. The stage itself was not simulated.

## Kit models

The tt section of `sky130.lib.spice` includes `continuous/models_diodes.spice`, which holds both junction models. The kit has no model named dn2sub. The substrate junction is `ps2dn`.

| junction | model | anode | cathode | cj (fF/um2) | mj | pb (V) | cjsw (fF/um) | mjsw | php (V) |
|---|---|---|---|---|---|---|---|---|---|
| p-well to deep n-well | sky130_fd_pr__model__parasitic__diode_pw2dn | p-well | deep n-well | 0.3824 | 0.33982 | 0.58758 | 0.3743 | 0.23357 | 0.5348 |
| deep n-well to substrate | sky130_fd_pr__model__parasitic__diode_ps2dn | substrate | deep n-well | 0.07743 | 0.49 | 0.5348 | 0.81664 | 0.20024 | 0.5348 |

Both are subcircuits with parameters `area` (um2) and `perim` (um), because the library sets `.option scale=1.0u`. The variants `pw2dn_defet` and `ps2dn__extended_drain` belong to the extended-drain devices and are not used here. The nfet_g5v0d10v5 subcircuit contains only its BSIM4 device, so an isolated device gets no tub junction from its own model.

## Tub capacitance

The tub is a square of side 70.7107 um, so its area is 5000 um2 and its perimeter 282.843 um. Both junctions are given this area and perimeter. In a drawn tub the deep n-well extends past the p-well by the n-well ring, so the substrate junction is somewhat larger and the p-well junction somewhat smaller than this.

Each diode is reverse biased by a DC source on its cathode that also carries 1 V of AC. The capacitance is read as C = -Im(I)/omega from an AC analysis at 915 MHz, at tt and 27 C.

| reverse bias (V) | p-well to deep n-well (pF) | deep n-well to substrate (pF) | Magic's rule for the same area (pF) |
|---|---|---|---|
| 0 | 2.018 | 0.618 | 0.600 |
| 3.3 | 1.073 | 0.303 | 0.600 |
| 6.6 | 0.874 | 0.246 | 0.600 |

The last column is 5000 um2 times the 120 aF/um2 of Magic's extraction rules (see below). Magic gives the same value for both junctions and at every bias.

The corner files move the p-well junction's cj from -30 % (sf) to +30 % (fs) and the substrate junction's from -28 % to +26 %. These corners were read from the parameter files and not simulated.

## Hand check

At a reverse bias V, each junction is cj A / (1 + V/pb)^mj + cjsw P / (1 + V/php)^mjsw. At 3.3 V it gives the following.

| junction | area term (fF) | sidewall term (fF) | hand total (pF) | simulated (pF) |
|---|---|---|---|---|
| p-well to deep n-well | 1912 / 6.6163^0.33982 = 1006.1 | 105.87 / 7.1705^0.23357 = 66.8 | 1.0729 | 1.07289 |
| deep n-well to substrate | 387.15 / 7.1705^0.49 = 147.5 | 230.98 / 7.1705^0.20024 = 155.7 | 0.3031 | 0.30315 |

Both agree to better than 0.01 %, well inside the 5 % limit. The check confirms that the instance area is taken in um2 with no further scaling. The cards carry tref = 30, but the simulated values equal the nominal-card formula at 27 C, so ngspice applies no temperature adjustment there. The deck repeats the hand calculation and prints `hand_check_ok = 1`.

## Device capacitance

The reference device is sky130_fd_pr__nfet_g5v0d10v5 with L = 0.5 um and W = 100 um, written once with m = 10, so its total width is 1000 um. Each instance carries ad = as = 29 um2 and pd = ps = 200.58 um, which is a single finger with a 0.29 um diffusion extension chosen for this study, not taken from a layout. It is biased at Vgs = 3.3 V, Vds = 1 V and Vbs = 0 and carries 284 mA.

The figures are read from the operating point as `@m.xg.msky130_fd_pr__nfet_g5v0d10v5[...]`, and they already include m (cgg and id are exactly ten times those of a single instance). ngspice reports cgs, cgd, cdb and csb as intrinsic transcapacitances with a negative sign. It reports the overlaps separately as cgso and cgdo, and the junctions as capbd and capbs. The gate-source and gate-drain figures below are therefore -cgs + cgso and -cgd + cgdo. Three further copies of the device each drive one node with AC while the others sit at AC ground, which gives the total capacitance at that node. The gate total from AC (1.660 pF) agrees with cgg + cgso + cgdo (1.662 pF).

| quantity | value (pF) |
|---|---|
| cgg, intrinsic | 1.021 |
| gate to source (0.501 intrinsic, 0.320 overlap) | 0.821 |
| gate to drain (0.334 intrinsic, 0.320 overlap) | 0.654 |
| cdb, intrinsic | 0.075 |
| csb, intrinsic | 0.110 |
| drain junction, capbd | 0.294 |
| source junction, capbs | 0.379 |
| total at the gate (AC) | 1.660 |
| total at the drain (AC) | 1.043 |
| total at source and body tied together (AC) | 1.230 |

## Comparison

Because the body is tied to the source, the p-well junction always lands on the source node, whatever the deep n-well tie. Over 0 to 6.6 V of reverse bias it is 2.02 to 0.87 pF, against 1.23 pF that the device itself puts on its source and body and 1.66 pF at its gate. The tub junction is therefore comparable with the device's own capacitance, at 0.7 to 1.6 times the source-node figure. The substrate junction (0.25 to 0.62 pF) loads the deep n-well tie. It is 24 to 59 % of the drain total when the tie is the drain or OUT, and it is harmless when the tie is a supply.

The estimate that prompted this study put 0.5 to 3 pF on the source node for 5000 um2. Under reverse bias the kit gives 0.25 to 2.02 pF, so the upper figure is not reached.

## Magic extraction

The Magic script benches/studies/tub_magic.tcl draws a tub with the kit's tech file and extracts it, and then draws and extracts the same cell again without the deep n-well. The shapes are listed below in um.

| shape | layer | lower left | upper right | label |
|---|---|---|---|---|
| tub | dnwell | (0, 0) | (70.71, 70.71) | |
| n-well ring, outer edge | nwell | (-0.4, -0.4) | (71.11, 71.11) | |
| n-well ring, inner edge (erased), filled with p-well | pwell | (2, 2) | (68.71, 68.71) | |
| n tap on the ring | mvnsd, mvnsc, li | (0.5, 30) | (1.5, 40) | DNW |
| p tap in the p-well | mvpsd, mvpsc, li | (10, 30) | (11, 40) | PW |
| nfet, W 5 um, L 0.5 um | mvndiff, poly | (20, 30) and (21.25, 29.5) | (23, 35) and (21.75, 36) | S, D, G |
| substrate tap outside | mvpsd, mvpsc, li | (-5, 30) | (-4, 40) | VSS |

Every label is made a port by `port makeall`, with the box over the whole cell, because that command takes only the labels under the box. The cell is then extracted with `extract all` and written with `ext2spice format ngspice`, `ext2spice subcircuit top on`, `ext2spice cthresh 0` and `ext2spice -o tub.spice`. It is written again after `ext2spice lvs` as tub_lvs.spice. The cell without the deep n-well is written in the same way as nodnw.spice and nodnw_lvs.spice.

| netlist element | with the tub | without the deep n-well |
|---|---|---|
| device | nfet_g5v0d10v5 with its bulk on PW | nfet_g5v0d10v5 with its bulk on PW, which is now the substrate |
| p-well to deep n-well | `C0 DNW PW 0.5343p` | none |
| deep n-well to substrate | `C4 DNW VSS 0.61395p` | `C1 DNW PW 80.1902f` (n-well ring to substrate) |
| ports | DNW PW S D G VSS | DNW PW S D G, and Magic warns that ports VSS and PW are shorted |
| diode devices | none | none |
| written after `ext2spice lvs` | the device only, no capacitors | the device only, no capacitors, VSS merged into PW |

Both netlists with capacitance also carry capacitors of under 0.5 fF from the gate and the taps, which are left out of the table. An earlier script, which was kept in its run folder only, gave 0.53428 pF, 0.61389 pF and 80.1222 fF for the same three capacitors, within 0.1 % of the committed script.

Both capacitors come from rules in the tech file's extract section. `defaultoverlap pwell well dnwell dwell 120` gives 120 aF/um2 over the p-well area (4450 um2, 0.534 pF). `defaultareacap dnwell dwell 120` and `defaultareacap nwell well dnwell dwell 120` give 120 aF/um2 over the deep n-well and the ring outside it (5114 um2, 0.614 pF). Every capacitance variant of the ngspice style uses the same 120, and none of the rules has a perimeter term. The only device line that names a tub junction model is `device ndiode sky130_fd_pr__model__parasitic__diode_ps2dn photo ...`, which applies to the photodiode layer, and pw2dn appears nowhere in the tech file.

For the 5000 um2 tub, Magic's p-well capacitor is 1.5 to 3.4 times lower than the kit's model over 6.6 to 0 V, and its substrate capacitor is up to 2.4 times higher. Neither changes with bias.

## Conclusion

The concern holds in substance, but one of its premises is wrong. It assumed that the extracted netlist is the same with or without the tubs and carries none of their capacitance. With capacitance kept, Magic's netlist does change when the tub is dropped, because the p-well merges into the substrate, and it does carry each tub junction as a fixed capacitor at 120 aF/um2. What it never carries is a junction model. The tub's capacitance in any extracted netlist is therefore independent of bias, has no sidewall, and is off by up to a factor of 3.4. An LVS-style netlist carries no tub capacitance at all. The junctions are comparable with the device's own capacitance, so a post-layout run on either netlist misstates the loading of the source nodes of M2, M3 and M4 from which the swing share, the stress row and VDDh follow. The resulting shift in the swing share was not simulated.

A bench that runs a post-layout netlist should do the following for every tub.

- Add sky130_fd_pr__model__parasitic__diode_pw2dn from the p-well node (anode) to the deep n-well node (cathode), with the area and perimeter of the p-well inside the tub taken from the layout.
- Add sky130_fd_pr__model__parasitic__diode_ps2dn from the substrate (anode) to the deep n-well node (cathode), with the area and perimeter of the deep n-well.
- Remove the extracted `C` elements between the same node pairs, so that the junctions are not counted twice.
- Fail when a p-well node inside a deep n-well has no pw2dn instance.

Sizing should use the same models at the expected junction bias. Note that the stress probe applies 3.63 V to both terminals of every kit diode. A deep n-well tied to OUT puts nearly 7 V across the substrate junction by design, so the bench must either give these diodes their own reverse limit or keep them out of stress_v while still counting them in forward_v.

## What was not run

The stage was not simulated, so no swing shift or VDDh change is reported. Only tt at 27 C was run. No drawn tub of the stage was measured, and the 5000 um2 area is an assumed figure. Magic's resistance extraction (`extresist`) and forward-biased junctions were not run.

## Commands

Every figure above comes from one of three commands. You run the deck from the repository root through the study driver, which needs `$PDK_ROOT` and `$PDK` set. It writes the deck with the kit's model lines into `build/studies/tub_cap/`, runs it there in about 6 s, and prints each figure as `name = number` with its unit in the name. The driver fails when ngspice fails, prints no figure or prints `hand_check_ok` other than 1.

```
python3 benches/studies/run.py tub_cap
```

The Magic figures come from the second command. Its driver needs `$PDK_ROOT` and `$PDK` set, and it fails when either is unset or the kit has no Magic startup file. It copies the script into `build/studies/tub_magic/` as tub.tcl and runs Magic there with the kit's startup file, in under 1 s. It fails when Magic does not reach the end of the script or a netlist lacks one of the three tub capacitors. It prints each capacitor as `name = number` in farad, and the number of capacitors in each LVS netlist. The last command lists the extract rules of the tech file.

```
.venv/bin/python benches/studies/tub_magic.py
awk '/^extract/,/^end/' $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech | grep -n 'dnwell\|pw2dn\|ps2dn'
```
