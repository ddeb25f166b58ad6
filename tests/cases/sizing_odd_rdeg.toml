# Committed sizing with an odd number of RDEG segments, which the OTA layout must refuse
# Modulator sizing
#
# Hand sizing from the design equations (doc/ota.rst), checked with benches/ota_dc.sp.
# kokif does not size this block yet; `kokif size modulator` will overwrite this file.
# Lengths and widths are in um. A stack is that many equal devices in series, so that
# no drawn L passes the 10 um to which the kit's lv model is fitted.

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
stack = 39

[ota.devices.pmirror]
type = "pmos"
w = 4.0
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

[comparator.devices.pre_tail]
type = "nmos"
w = 80.0
l = 10.0
ng = 16

[comparator.devices.pre_input]
type = "nmos"
w = 16.0
l = 0.5
ng = 2

[comparator.devices.pre_diode]
type = "pmos"
w = 2.0
l = 2.0

[comparator.devices.pre_cross]
type = "pmos"
w = 1.2
l = 2.0

[comparator.devices.latch_tail]
type = "nmos"
w = 2.0
l = 0.13

[comparator.devices.latch_input]
type = "nmos"
w = 2.0
l = 0.25

[comparator.devices.latch_nmos]
type = "nmos"
w = 2.0
l = 0.13

[comparator.devices.latch_pmos]
type = "pmos"
w = 2.0
l = 0.13

[comparator.devices.latch_reset]
type = "pmos"
w = 0.5
l = 0.13

[comparator.devices.buffer_nmos]
type = "nmos"
w = 0.5
l = 0.13

[comparator.devices.buffer_pmos]
type = "pmos"
w = 1.0
l = 0.13

# Reset logic
#
# Hand sizing, checked with benches/logic.sp (doc/logic.rst). Logic devices have the
# minimum length. The reset switch is sized at ss, 1.14 V and -20 C. Its PMOS is one
# ninth wider than its NMOS, which cancels the two turn-off steps at ff. Switch fingers
# are at most 9 um wide, because single PMOS fingers much wider than 10 um lose most of
# their current in the kit's model.

[srlatch.devices.nand_n]
type = "nmos"
w = 1.0
l = 0.13

[srlatch.devices.nand_p]
type = "pmos"
w = 1.0
l = 0.13

[dff.devices.clock_n]
type = "nmos"
w = 0.5
l = 0.13

[dff.devices.clock_p]
type = "pmos"
w = 1.0
l = 0.13

[dff.devices.pass_n]
type = "nmos"
w = 0.5
l = 0.13

[dff.devices.pass_p]
type = "pmos"
w = 0.5
l = 0.13

[dff.devices.nand_n]
type = "nmos"
w = 1.0
l = 0.13

[dff.devices.nand_p]
type = "pmos"
w = 1.0
l = 0.13

[dff.devices.hold_n]
type = "nmos"
w = 0.5
l = 0.13

[dff.devices.hold_p]
type = "pmos"
w = 1.0
l = 0.13

[dff.devices.out_n]
type = "nmos"
w = 1.0
l = 0.13

[dff.devices.out_p]
type = "pmos"
w = 2.0
l = 0.13

[tgate.devices.enable_n]
type = "nmos"
w = 2.0
l = 0.13

[tgate.devices.enable_p]
type = "pmos"
w = 2.0
l = 0.13

[tgate.devices.driver_n]
type = "nmos"
w = 1.0
l = 0.13

[tgate.devices.driver_p]
type = "pmos"
w = 2.0
l = 0.13

[tgate.devices.switch_n]
type = "nmos"
w = 16.0
l = 0.13
ng = 2

[tgate.devices.switch_p]
type = "pmos"
w = 18.0
l = 0.13
ng = 2

# Membrane capacitor: ng equal cap_cmim plates in parallel
[cmem.devices.cap]
type = "cmim"
w = 63.25
l = 63.25
ng = 1
