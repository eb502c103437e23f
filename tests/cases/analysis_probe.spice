* analysis_probe schematic
* A MIM capacitor and a bare wiring capacitor on the same nodes, OUT to VSS. The nfet sits on MID,
* below OUT, so the capacitor alone sees the whole swing.

.subckt analysis_probe OUT MID G VSS
C1 OUT VSS 1p
XC0 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XM0 MID G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 ad=0.85 as=1.7 pd=5.34 ps=10.68
.ends analysis_probe
