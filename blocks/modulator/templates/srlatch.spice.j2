{#- SR latch schematic template -#}
{%- macro mos(name, d, g, s, b, dev) -%}
{%- set model = "sg13_lv_" ~ dev.type -%}
{%- for i in range(dev.stack) -%}
{%- set top = d if i == 0 else name ~ "_" ~ i -%}
{%- set bottom = s if i == dev.stack - 1 else name ~ "_" ~ (i + 1) -%}
X{{ name }}{{ "_" ~ (i + 1) if dev.stack > 1 else "" }} {{ top }} {{ g }} {{ bottom }} {{ b }} {{ model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{% endfor -%}
{%- endmacro -%}
* NAND SR latch
* {{ generated }}
.subckt srlatch VDDD VSS SN RN Q QN
* set side, Q = NAND(SN, QN)
{{ mos("MSN", "Q", "SN", "SX", "VSS", d.nand_n) -}}
{{ mos("MSF", "SX", "QN", "VSS", "VSS", d.nand_n) -}}
{{ mos("MSP", "Q", "SN", "VDDD", "VDDD", d.nand_p) -}}
{{ mos("MSQ", "Q", "QN", "VDDD", "VDDD", d.nand_p) -}}
* reset side, QN = NAND(RN, Q)
{{ mos("MRN", "QN", "RN", "RX", "VSS", d.nand_n) -}}
{{ mos("MRF", "RX", "Q", "VSS", "VSS", d.nand_n) -}}
{{ mos("MRP", "QN", "RN", "VDDD", "VDDD", d.nand_p) -}}
{{ mos("MRQ", "QN", "Q", "VDDD", "VDDD", d.nand_p) -}}
.ends srlatch
