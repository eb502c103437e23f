* analysis_stage schematic
* A two-level stage for the analysis tests: an isolated cell with two kit nfets and its tub junctions,
* called three times from the stage, with bare wiring parasitics at both levels. The substrate node sub_tub
* is declared global by the bench deck only, as the pa bench does.

.subckt analysis_iso D G S DNW
XM0 D G S S sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2 ad=0.85 as=1.7 pd=5.34 ps=10.68
XM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 m=3 ad=0.85 as=1.7 pd=5.34 ps=10.68
Dtub S DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=49.9 pj=28.8
Dsub sub_tub DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=98.1 pj=40.0
Rwire D n1 0.5
Cwire n1 S 2f
.ends analysis_iso

.subckt analysis_stage RFIN OUT VDDNOM BIAS_EN IBIAS VSS
XM1 D1 RFIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=4 ad=1.7 as=1.7 pd=10.68 ps=10.68
XM2 D2 VDDNOM D1 D2 analysis_iso
XM3A OUT G3 D2 OUT analysis_iso
XM3B OUT G3 D2 OUT analysis_iso
XSA3 G3 OUT VDDNOM G3 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 ad=0.85 as=1.7 pd=5.34 ps=10.68
XCG OUT G3 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XRB IBIAS BIAS_EN gnd sky130_fd_pr__res_high_po W=1 L=4
Dwell VSS G3 sky130_fd_pr__model__parasitic__diode_ps2nw area=20 pj=18
Cpar OUT VSS 5f
Lpad IBIAS ipad 1n
.ends analysis_stage
