[library]
cells = ["lna_core", "detector", "sample_hold", "strongarm"]

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 10

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 6

[[spec]]
name = "hold_offset"
figure = "offset.vos_mv"
min = -6
max = 6

[[spec]]
name = "model_agreement"
figure = "model.peak_error_db"
min = -1
max = 1

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -15
stretch = true

[[spec]]
name = "held_error"
figure = "cal.held_error_mv"
max = 1
