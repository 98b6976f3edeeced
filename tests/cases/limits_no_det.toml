# a limits file without the det_align row: det_check.limit must refuse it
[[spec]]
name = "track_bw"
figure = "model.track_bw_mhz"
max = 5
