{#- Reset switch schematic template -#}
{%- macro mos(name, d, g, s, b, dev) -%}
{%- set model = "sg13_lv_" ~ dev.type -%}
{%- for i in range(dev.stack) -%}
{%- set top = d if i == 0 else name ~ "_" ~ i -%}
{%- set bottom = s if i == dev.stack - 1 else name ~ "_" ~ (i + 1) -%}
X{{ name }}{{ "_" ~ (i + 1) if dev.stack > 1 else "" }} {{ top }} {{ g }} {{ bottom }} {{ b }} {{ model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{% endfor -%}
{%- endmacro -%}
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
