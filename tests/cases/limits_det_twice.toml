# a limits file with the det_align row twice: det_check.limit must refuse it
[[spec]]
name = "det_align"
figure = "model.det_align_ps"
max = 25

[[spec]]
name = "det_align"
figure = "model.det_align_ps"
max = 40
