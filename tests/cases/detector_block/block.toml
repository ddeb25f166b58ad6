# Detector block with its own search rows, for scoring recorded figures
spec = "signoff/detector.limits.toml"
cells = ["detector"]

[[bench]]
name = "mark"
template = "mark.sp.j2"
figures = ["flagged", "peak_margin_mv"]

[[bench]]
name = "single"
template = "single.sp.j2"
figures = ["flagged", "peak_margin_mv"]

[[search]]
row = "burst_flagged"

[[search]]
row = "single_pulse_silent"
scale = 1

[[target]]
name = "burst_peak_above_threshold"
figure = "mark.peak_margin_mv"
min = 0
scale = 10

[[target]]
name = "single_peak_below_threshold"
figure = "single.peak_margin_mv"
max = 0
scale = 10
