# Sizing file cut off in the middle of an entry

[[cell]]
name = "fet_n_w10_nf4"
primitive = "fet"
device = "sky130_fd_pr__nfet_g5v0d10v5
finger_width_um = 10.0
