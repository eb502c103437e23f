# Gate-switch n-well bias

The switched cascode M3 has two pfet gate switches. XSA joins the gate G3 to VDDNOM and has its gate on the drain D3. XSB joins G3 to D3 and has its gate on VDDNOM. Each switch sits in its own n-well, and the plan biases each well from the higher of the switch's two channel nodes with a small cross-coupled pfet pair. This study shows whether that pair holds every p+ junction within the 0.4 V forward limit of the junction_forward row while D3 swings from 0.2 V to 6.9 V, and which well drive the cell should use. Every figure below is a schematic run at tt and 27 C.

## Circuit

| instance | device | W x L (um) | drain, gate, source, body |
|---|---|---|---|
| XMB | sky130_fd_pr__nfet_g5v0d10v5 | 100 x 0.5 | S3, GB, VSS, VSS |
| XM3 | sky130_fd_pr__nfet_g5v0d10v5 | 100 x 0.5 | D3, G3, S3, S3 |
| XSA | sky130_fd_pr__pfet_g5v0d10v5 | wsw x 0.5 | G3, D3, VDDNOM, NWA |
| XSB | sky130_fd_pr__pfet_g5v0d10v5 | wsw x 0.5 | G3, VDDNOM, D3, NWB |
| XPA1 | sky130_fd_pr__pfet_g5v0d10v5 | 1 x 0.5 | NWA, G3, VDDNOM, NWA |
| XPA2 | sky130_fd_pr__pfet_g5v0d10v5 | 1 x 0.5 | NWA, VDDNOM, G3, NWA |
| XPB1 | sky130_fd_pr__pfet_g5v0d10v5 | 1 x 0.5 | NWB, D3, G3, NWB |
| XPB2 | sky130_fd_pr__pfet_g5v0d10v5 | 1 x 0.5 | NWB, G3, D3, NWB |
| DWA, DWB | sky130_fd_pr__model__parasitic__diode_ps2nw | (wsw + 2) x 6 | substrate to NWA, substrate to NWB |

XMB stands in for the devices below M3 and holds S3 low while D3 is low. Every MOSFET instance carries ad, as, pd and ps for a 0.5 um diffusion length. The n-well of one switch with its pair and tap is estimated at (wsw + 2) x 6 um, since there is no layout yet. The well diode is the n-well to substrate model of the kit. The combined library does not carry it, so the decks include it from the ngspice folder of the kit with the tt multipliers of that folder. The kit model prints a harmless warning that IKR is disabled.

The deck benches/studies/switch_well.sp holds the planned circuit as in the table. The deck benches/studies/switch_well_alt.sp removes the four pair devices and ties both n-wells to G3, so the body of XSA and XSB is G3 and both well diodes hang on G3. Each deck runs two switch widths, 5 um (a small switch) and 50 um (half the cascode width).

## Drive

D3 is driven by an ideal source with a flat-topped class-F shape made of the fundamental and a third harmonic.

v(D3) = 3.55 + 3.769 cos(wt) - 0.419 cos(3wt) V, at 915 MHz

This runs from 0.2 V at the trough to 6.9 V at the peak, with phase 0 at the peak. The gate of XMB is 1.65 - 1.65 cos(wt) V, so XMB conducts fully while D3 is low and is off at the peak. VDDNOM is an ideal 3.3 V.

Each run covers 20 cycles with a time step limit of 1/200 of a cycle, and every figure is taken over the last 5 cycles. A forward bias is V(p+) - V(n-well) for a pfet junction, V(body) - V(drain) for an nfet, and -V(well) for a well to substrate junction. forward_v is the largest of them. Stress is the largest |V| between any two of the four terminals of a switch, the well included.

## Results

| well drive | switch W (um) | forward_v (V) | largest junction | stress (V) | G3 range (V) |
|---|---|---|---|---|---|
| cross-coupled pair | 5 | 1.065 | G3 p+ to NWB | 3.883 | 0.998 to 7.183 |
| cross-coupled pair | 50 | 0.834 | D3 p+ to NWB | 4.435 | 2.004 to 6.906 |
| well on G3 | 5 | 1.207 | VDDNOM p+ of XSA | 4.421 | 2.093 to 7.721 |
| well on G3 | 50 | 0.347 | VDDNOM p+ of XSA | 3.610 | 2.953 to 6.910 |
| drain coupling, pair as restore | 5 | 1.093 | VDDNOM p+ to NWA | 4.909 | 0.913 to 7.830 |
| drain coupling, pair as restore | 50 | 0.476 | VDDNOM p+ to NWA | 4.111 | 1.755 to 6.914 |

The drain coupling rows come from a variant of the first deck with a 98 fF sky130_fd_pr__cap_mim_m3_1 (7 x 7 um) from D3 to each well. The pair stays in place as the DC restore.

Every junction of the two decks is listed below in volts. A negative value is a reverse bias.

| figure | pair, 5 um | pair, 50 um | well on G3, 5 um | well on G3, 50 um |
|---|---|---|---|---|
| j_sa_g3 | 1.022 | 0.544 | 0 (tied) | 0 (tied) |
| j_sa_vddnom | -0.343 | -1.096 | 1.207 | 0.347 |
| j_sb_g3 | 1.065 | 0.833 | 0 (tied) | 0 (tied) |
| j_sb_d3 | 0.554 | 0.834 | 0.149 | 0.245 |
| j_m3_drain | 0.031 | -0.097 | 0.288 | -0.099 |
| j_mb_drain | -0.015 | -0.099 | -0.089 | -0.098 |
| well to substrate | -2.341 | -3.074 | -2.093 | -2.953 |
| NWA range | 3.643 to 6.867 | 4.396 to 6.395 | on G3 | on G3 |
| NWB range | 2.341 to 6.364 | 3.074 to 6.078 | on G3 | on G3 |
| stress_sa, stress_sb | 3.883, 3.883 | 4.435, 3.606 | 4.421 | 3.610 |
| S3 maximum | 6.271 | 6.076 | 6.721 | 6.074 |

The width sweeps below were made from the same decks with only the width list (and, in one row, the pair width) changed.

| well drive | 5 um | 10 um | 20 um | 50 um | 100 um | 200 um |
|---|---|---|---|---|---|---|
| pair 1 um, forward_v | 1.065 | 1.033 | 0.961 | 0.834 | 0.793 | 0.741 |
| pair 1 um, stress | 3.883 | 3.779 | 4.163 | 4.435 | 4.489 | 4.513 |
| pair 5 um, forward_v | 1.009 | | 0.569 | 0.675 | 0.729 | |
| pair 5 um, stress | 3.830 | | 3.788 | 4.274 | 4.452 | |
| well on G3, forward_v | 1.207 | 1.082 | 0.758 | 0.347 | 0.381 | 0.489 |
| well on G3, stress | 4.421 | 3.811 | 3.623 | 3.610 | 3.604 | 3.600 |

A run at 400 points a cycle and a run over 40 cycles (last 5 measured) moved forward_v by at most 1 mV and stress by at most 8 mV for all three well drives at both widths.

### How the pair fails

With 50 um switches, XSB holds G3 within 0.15 V of D3 from phase 0.81 to phase 0.12. Both pair devices of NWB then see less than a threshold between gate and source and stop driving the well. NWB stops at 6.08 V while D3 and G3 reach 6.90 V, and both p+ junctions of XSB stay about 0.83 V forward across the top of the wave. This is the review case. The well is then charged mainly through the p+ junctions, and in the kit model these small junctions sit near 0.8 V before they carry the well current, above the 0.6 V to 0.7 V assumed in the review case. The pair of XSA has a second fault. XPA1 only conducts while G3 is a threshold below VDDNOM, which happens only briefly, so NWA stays at 4.4 V or more through the low half of the cycle. The gate of XSA is on D3 at 0.2 V, so its gate to well voltage reaches 4.44 V, past the 3.63 V limit.

With 5 um switches the gate does not follow at all. When S3 falls, G3 is pulled down to 1.0 V and stays below VDDNOM from phase 0.25 to phase 0.71. On the rising edge it is then lifted 1.07 V above D3. XPB1 then sits at its threshold and NWB lags G3 by 1.07 V. A 5 um switch cannot drive a 100 um cascode gate at 915 MHz, whatever the well drive.

### Why the gate tie works

G3 is the node that the two switches share, and it is the higher channel node of each switch while that switch is off. While XSA is off, G3 follows D3 above VDDNOM. While XSB is off, G3 sits near VDDNOM above D3. A p+ junction can only go forward while a switch conducts and charges the gate, or while neither conducts and S3 pulls G3 below VDDNOM. At 50 um the largest forward bias is 0.347 V on the VDDNOM junction of XSA at phase 0.37, as D3 nears its trough, and the next is 0.245 V on the D3 junction of XSB at phase 0.87 on the rising edge. The well is a channel node, so it adds no terminal voltage of its own, and the stress of 3.61 V is G3 - VDDNOM at the peak. The 6.9 V drive peak alone puts 3.60 V between the gate and source of XSB.

The working range is narrow. At 20 um the switches are too weak to hold G3 near VDDNOM (0.758 V). At 200 um the D3 junction of XSB reaches 0.489 V, most likely because XSB must then charge its own larger switch and well capacitance on G3.

## Running the study

You run each deck from the repository root through the study driver, which needs `$PDK_ROOT` and `$PDK` set and ngspice on your PATH.

```
python3 benches/studies/run.py switch_well
python3 benches/studies/run.py switch_well_alt
```

The driver writes the deck with the kit's model lines into build/studies/NAME/ and runs it there, so the log and the raw files of each width land in that folder. Each deck takes under 10 s. Each width prints a run line and then `name = number` lines (wsw, forward_v, every junction, the well and node ranges, and stress), and the driver fails when ngspice fails or prints no figure.

You make the drain coupling variant and the width sweeps with sed from the deck templates, and you pass each edited template to the driver with `--deck`. The variant name is also the name of its run folder.

```
mkdir -p build/studies
sed -e '/^DWA/i XCA d3 nwa sky130_fd_pr__cap_mim_m3_1 w=7 l=7' -e '/^DWB/i XCB d3 nwb sky130_fd_pr__cap_mim_m3_1 w=7 l=7' benches/studies/switch_well.sp > build/studies/coupled.sp
sed -e 's/foreach width 5 50/foreach width 10 20 100 200/' benches/studies/switch_well.sp > build/studies/sweep_pair.sp
sed -e 's/foreach width 5 50/foreach width 5 20 50 100/' -e 's/wpair=1/wpair=5/' benches/studies/switch_well.sp > build/studies/sweep_pair5.sp
sed -e 's/foreach width 5 50/foreach width 10 20 100 200/' benches/studies/switch_well_alt.sp > build/studies/sweep_gate.sp
for variant in coupled sweep_pair sweep_pair5 sweep_gate; do python3 benches/studies/run.py $variant --deck build/studies/$variant.sp; done
```

For the step and settling checks, change `period/200` to `period/400`, or `20*period` and `15*period` to `40*period` and `35*period`, in the same way.

## Conclusion

The case holds for the plan's cross-coupled pair. Its forward_v is 1.065 V with 5 um switches and 0.834 V with 50 um switches, against 0.4 V, and no switch or pair width tried brought it below 0.569 V. The pair also leaves the well of XSA high while D3 is low, which puts up to 4.44 V between the gate and well of XSA. Coupling the wells to the drain, with the pair as the DC restore, is no better (0.476 V and 4.11 V at 50 um). The capacitor drags NWA 0.48 V below VDDNOM as D3 falls and pushes NWB 0.5 V above D3 at the peak, 4.11 V from the gate of XSB.

The switched-cascode cell should tie the n-well of both gate switches to the gate of the cascode and drop the pair. The switches must then be sized between half and the whole of the cascode width. Widths of 50 um and 100 um on a 100 um cascode gave 0.347 V and 0.381 V forward with 3.610 V and 3.604 V stress. These margins are about 50 mV and 20 mV at tt, so you must confirm the choice at every corner and after extraction before the layout is fixed. For M4 the same rule puts both switch wells on the gate of M4. That follows from the same argument and was not simulated.

## What was not simulated

- corners other than tt, temperatures other than 27 C, and mismatch
- layout and extraction (the n-well size is an estimate and wiring is ideal)
- M4 and its switches, and the real M1 and M2, which XMB and an ideal antiphase gate drive replace
- the output network and its load (D3 is an ideal source)
- supply ramps and power-down
- the p-well to deep n-well and deep n-well to substrate junctions of the tub of M3
- substrate current from the vertical pnp of a forward-biased p+ junction

Note that S3, and with it the p-well of M3, reaches 6.07 V to 6.72 V in these runs. A deep n-well tied to VDDNOM would be forward biased by about 3 V, so the deep n-well of that tub needs a drive of its own.
