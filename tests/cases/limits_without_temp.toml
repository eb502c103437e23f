# Limits file whose corner has no temperature

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
params = {vddh_scale = 1.0}
