# Detector block whose zero limit has no scale, so it must be refused
spec = "signoff/detector.limits.toml"
cells = ["detector"]

[[bench]]
name = "single"
template = "single.sp.j2"
figures = ["flagged"]

[[search]]
row = "single_pulse_silent"
