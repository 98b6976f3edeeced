# a limits file whose det_align row has max 12.5: det_check.limit must read 12.5
[[spec]]
name = "track_bw"
max = 5

[[spec]]
name = "det_align"
figure = "model.det_align_ps"
max = 12.5
