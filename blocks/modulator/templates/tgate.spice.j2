{#- Reset switch schematic template -#}
{%- from "devices.j2" import mos -%}
* Membrane reset switch with its driver
* {{ generated }}
.subckt tgate VDDD VSS VMEM VRST SPIKEN RSTN
* EN = NAND(SPIKEN, RSTN)
{{ mos("MEN", "EN", "SPIKEN", "EX", "VSS", d.enable_n) -}}
{{ mos("MER", "EX", "RSTN", "VSS", "VSS", d.enable_n) -}}
{{ mos("MEP", "EN", "SPIKEN", "VDDD", "VDDD", d.enable_p) -}}
{{ mos("MEQ", "EN", "RSTN", "VDDD", "VDDD", d.enable_p) -}}
* ENB = NOT EN
{{ mos("MDN", "ENB", "EN", "VSS", "VSS", d.driver_n) -}}
{{ mos("MDP", "ENB", "EN", "VDDD", "VDDD", d.driver_p) -}}
* switch, with the PMOS body at VRST to remove its body effect and the reverse bias on its VMEM junction
{{ mos("MSN", "VMEM", "EN", "VRST", "VSS", d.switch_n) -}}
{{ mos("MSP", "VMEM", "ENB", "VRST", "VRST", d.switch_p) -}}
.ends tgate
