# Sizing with a broken table
[ota.devices.pmirror
type = "pmos"
w = 2.0
l = ten
