# Sizing with one mirror device just past the model's fitted length
[ota.devices.pmirror]
type = "pmos"
w = 2.0
l = 10.01

[ota.devices.input]
type = "nmos"
w = 2.0
l = 10.0
