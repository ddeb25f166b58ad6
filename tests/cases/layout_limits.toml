# Sizes just past (refused) and just inside (drawn) each limit of the layout generators.
# paths are set to the value together, the rest comes from blocks/modulator/sizing.toml,
# and says is part of the one-line message of the refusal.

# Kit limits
[[limit]]
cell = "ota"
paths = ["ota.devices.nmirror.w"]
refused = 0.29
drawn = 0.3
says = "ota.py: ota.devices.nmirror w 0.29 um is below 0.3 um, the smallest width whose contacts fit (CntB.a1, Gat.d)"

[[limit]]
cell = "ota"
paths = ["ota.devices.pcas_diode.w"]
refused = 0.295
drawn = 0.3
says = "ota.py: ota.devices.pcas_diode w 0.295 um is below 0.3 um"

[[limit]]
cell = "srlatch"
paths = ["srlatch.devices.nand_n.l"]
refused = 0.125
drawn = 0.13
says = "srlatch.py: srlatch.devices.nand_n l 0.125 um is below 0.13 um, the shortest gate (Gat.a)"

[[limit]]
cell = "ota"
paths = ["ota.devices.input.w"]
refused = 128.003
drawn = 128.08
says = "ota.py: ota.devices.input w 128.003 um is off the 5 nm grid"

[[limit]]
cell = "tgate"
paths = ["tgate.devices.switch_n.w"]
refused = 16.005
drawn = 16.01
says = "tgate.py: tgate.devices.switch_n finger w/ng 8.0025 um is off the 5 nm grid"

[[limit]]
cell = "ota"
paths = ["ota.devices.rdeg.w"]
refused = 0.495
drawn = 0.5
says = "ota.py: ota.devices.rdeg w 0.495 um is below 0.5 um, the narrowest rhigh body (Rhi.a)"

[[limit]]
cell = "ota"
paths = ["ota.devices.rdeg.l"]
refused = 0.495
drawn = 0.5
says = "ota.py: ota.devices.rdeg l 0.495 um is below 0.5 um, the shortest rhigh body (Rhi.a, Rhi.f)"

# The membrane capacitor's own limit of 6.65 um lies above MIM.a, so no plate just over 1.14 um is drawn
[[limit]]
cell = "cmem"
paths = ["cmem.devices.cap.w"]
refused = 1.13
says = "cmem.py: cmem.devices.cap w 1.13 um is below 1.14 um, the narrowest MIM (MIM.a)"

[[limit]]
cell = "cmem"
paths = ["cmem.devices.cap.w", "cmem.devices.cap.l"]
refused = 75.05
drawn = 75.0
says = "cmem.py: cmem.devices.cap area 5632.5 um2 is outside 1.3 to 5625 um2"

# Logic rows
[[limit]]
cell = "dff"
paths = ["dff.devices.pass_n.w"]
refused = 0.39
drawn = 0.4
says = "dff.py: dff.devices.pass_n w 0.39 um is below 0.4 um, the smallest width whose strip and via pad meet the Metal1 area (M1.d)"

[[limit]]
cell = "dff"
paths = ["dff.devices.out_p.w"]
refused = 0.395
drawn = 0.4
says = "dff.py: dff.devices.out_p w 0.395 um is below 0.4 um"

[[limit]]
cell = "srlatch"
paths = ["srlatch.devices.nand_p.w"]
refused = 0.39
drawn = 0.4
says = "srlatch.py: srlatch.devices.nand_p w 0.39 um is below 0.4 um"

[[limit]]
cell = "tgate"
paths = ["tgate.devices.enable_n.w"]
refused = 0.39
drawn = 0.4
says = "tgate.py: tgate.devices.enable_n w 0.39 um is below 0.4 um"

[[limit]]
cell = "tgate"
paths = ["tgate.devices.switch_n.w"]
refused = 0.79
drawn = 0.8
says = "tgate.py: tgate.devices.switch_n finger w/ng 0.395 um is below 0.4 um"

# OTA
[[limit]]
cell = "ota"
paths = ["ota.devices.tail.w", "ota.devices.pcas_sink.w"]
refused = 0.56
drawn = 0.57
says = "ota.py: ota.devices.tail w 0.56 um is below 0.57 um, the smallest width whose strips without a via meet the Metal1 area (M1.d)"

[[limit]]
cell = "ota"
paths = ["ota.devices.input.w"]
refused = 25.36
drawn = 25.44
says = "ota.py: ota.devices.input finger w/ng 1.585 um is below 1.59 um, the narrowest finger whose rows hold the four source and drain tracks"

[[limit]]
cell = "ota"
paths = ["ota.devices.pmirror.w", "ota.devices.pcascode.w"]
refused = 0.39
drawn = 0.4
says = "ota.py: ota.devices.pmirror w 0.39 um is below 0.4 um, the smallest width whose strip and via pad meet the Metal1 area (M1.d)"

[[limit]]
cell = "ota"
paths = ["ota.devices.ncascode.w"]
refused = 0.39
drawn = 0.4
says = "ota.py: ota.devices.ncascode w 0.39 um is below 0.4 um"

[[limit]]
cell = "ota"
paths = ["ota.devices.tail_cascode.w"]
refused = 0.39
drawn = 0.395
says = "ota.py: ota.devices.tail_cascode w 0.39 um is below 0.395 um, the smallest width whose strip and via pad meet the Metal1 area (M1.d)"

[[limit]]
cell = "ota"
paths = ["ota.devices.nswitch.w", "ota.devices.pswitch.w"]
refused = 0.39
drawn = 0.4
says = "ota.py: ota.devices.nswitch w 0.39 um is below 0.4 um, the smallest width whose strip and via pad meet the Metal1 area (M1.d)"

# Comparator
[[limit]]
cell = "comparator"
paths = ["comparator.devices.pre_tail.w"]
refused = 17.52
drawn = 17.6
says = "comparator.py: comparator.devices.pre_tail finger w/ng 1.095 um is below 1.1 um"

[[limit]]
cell = "comparator"
paths = ["comparator.devices.pre_input.w"]
refused = 12.59
drawn = 12.6
says = "comparator.py: comparator.devices.pre_input finger w/ng 6.295 um is below 6.3 um"

[[limit]]
cell = "comparator"
paths = ["comparator.devices.pre_diode.w"]
refused = 0.39
drawn = 0.4
says = "comparator.py: comparator.devices.pre_diode w 0.39 um is below 0.4 um"

[[limit]]
cell = "comparator"
paths = ["comparator.devices.pre_cross.w"]
refused = 0.39
drawn = 0.4
says = "comparator.py: comparator.devices.pre_cross w 0.39 um is below 0.4 um"

[[limit]]
cell = "comparator"
paths = ["comparator.devices.latch_input.w", "comparator.devices.latch_nmos.w"]
refused = 0.79
drawn = 0.8
says = "comparator.py: comparator.devices.latch_input w 0.79 um is below 0.8 um"

[[limit]]
cell = "comparator"
paths = ["comparator.devices.buffer_pmos.w"]
refused = 0.345
drawn = 0.35
says = "comparator.py: comparator.devices.buffer_pmos w 0.345 um is below 0.35 um"

# Membrane capacitor
[[limit]]
cell = "cmem"
paths = ["cmem.devices.cap.w", "cmem.devices.cap.l"]
refused = 6.6
drawn = 6.65
says = "cmem.py: cmem.devices.cap w 6.6 um is below 6.65 um, the smallest plate side whose corner reaches keep their TopMetal1 spacing (TM1.b)"
