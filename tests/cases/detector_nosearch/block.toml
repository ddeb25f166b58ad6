# Detector block that names no search row, so it must be refused
spec = "signoff/detector.limits.toml"
cells = ["detector"]

[[bench]]
name = "mark"
template = "mark.sp.j2"
figures = ["flagged"]
