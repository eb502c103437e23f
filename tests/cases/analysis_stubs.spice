* analysis_stubs models
* Resistive stand-ins under the kit's device names, so that the naming tests run without the kit.

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=0.5 w=1 nf=1 ad=0 as=0 pd=0 ps=0
R0 d s 10k
R1 g s 100k
R2 b s 100k
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=0.5 w=1 nf=1 ad=0 as=0 pd=0 ps=0
R0 d s 10k
R1 g s 100k
R2 b s 100k
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C0 c0 c1 0.1p
.ends sky130_fd_pr__cap_mim_m3_1

.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
R0 r0 r1 1k
R1 r0 b 1meg
.ends sky130_fd_pr__res_high_po

.model sky130_fd_pr__model__parasitic__diode_pw2dn d is=1e-15
.model sky130_fd_pr__model__parasitic__diode_ps2dn d is=1e-15
.model sky130_fd_pr__model__parasitic__diode_ps2nw d is=1e-15
