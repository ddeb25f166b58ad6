# Recorded OTA sizing that meets every OTA row at tt and misses Gm linearity at ss
#
# Only pmirror.w differs from blocks/modulator/sizing.toml (4.0 um to 0.3 um). The larger
# source-gate voltage of the PMOS mirror diodes pulls D1 and D2 down, and at 1.14 V the input
# pair leaves saturation for the largest inputs.

[ota]
ibias_na = 25

[ota.devices.tail]
type = "nmos"
w = 1.0
l = 10.0

[ota.devices.input]
type = "nmos"
w = 128.0
l = 10.0
ng = 16

[ota.devices.rdeg]
type = "rhigh"
w = 0.5
l = 100.0
stack = 40

[ota.devices.pmirror]
type = "pmos"
w = 0.3
l = 10.0

[ota.devices.pcascode]
type = "pmos"
w = 4.0
l = 5.0

[ota.devices.nmirror]
type = "nmos"
w = 0.3
l = 10.0
stack = 4

[ota.devices.ncascode]
type = "nmos"
w = 8.0
l = 5.0

[ota.devices.tail_cascode]
type = "nmos"
w = 8.0
l = 5.0

[ota.devices.nswitch]
type = "nmos"
w = 0.5
l = 0.13

[ota.devices.pswitch]
type = "pmos"
w = 0.5
l = 0.13

[ota.devices.pcas_sink]
type = "nmos"
w = 1.0
l = 10.0
stack = 2

[ota.devices.pcas_diode]
type = "pmos"
w = 0.3
l = 10.0
stack = 3

[ota.devices.ncas_diode]
type = "nmos"
w = 0.3
l = 10.0
stack = 8
