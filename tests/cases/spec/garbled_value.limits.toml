# Limits with a limit written as text
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ota_supply_current"
figure = "ota_dc.supply_na"
max = "250 nA"
