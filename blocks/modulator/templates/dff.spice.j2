{#- D flip-flop schematic template -#}
{%- macro mos(name, d, g, s, b, dev) -%}
{%- set model = "sg13_lv_" ~ dev.type -%}
{%- for i in range(dev.stack) -%}
{%- set top = d if i == 0 else name ~ "_" ~ i -%}
{%- set bottom = s if i == dev.stack - 1 else name ~ "_" ~ (i + 1) -%}
X{{ name }}{{ "_" ~ (i + 1) if dev.stack > 1 else "" }} {{ top }} {{ g }} {{ bottom }} {{ b }} {{ model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{% endfor -%}
{%- endmacro -%}
{%- macro inverter(name, out, inp, n, p) -%}
{{ mos(name ~ "N", out, inp, "VSS", "VSS", n) -}}
{{ mos(name ~ "P", out, inp, "VDDD", "VDDD", p) -}}
{%- endmacro -%}
{%- macro nand(name, out, a, b, n, p) -%}
{{ mos(name ~ "NA", out, a, name ~ "X", "VSS", n) -}}
{{ mos(name ~ "NB", name ~ "X", b, "VSS", "VSS", n) -}}
{{ mos(name ~ "PA", out, a, "VDDD", "VDDD", p) -}}
{{ mos(name ~ "PB", out, b, "VDDD", "VDDD", p) -}}
{%- endmacro -%}
{%- macro pass(name, a, b, on, off) -%}
{{ mos(name ~ "N", a, on, b, "VSS", d.pass_n) -}}
{{ mos(name ~ "P", a, off, b, "VDDD", d.pass_p) -}}
{%- endmacro -%}
* Falling-edge D flip-flop with active-low clear
* {{ generated }}
.subckt dff VDDD VSS D CLK CLRN Q QN
* clock inverters
{{ inverter("MC1", "CKN", "CLK", d.clock_n, d.clock_p) -}}
{{ inverter("MC2", "CKP", "CKN", d.clock_n, d.clock_p) -}}
* master, open while CLK is high
{{ pass("MT1", "D", "MA", "CKP", "CKN") -}}
{{ nand("MM1", "MB", "MA", "CLRN", d.nand_n, d.nand_p) -}}
{{ inverter("MM2", "MF", "MB", d.hold_n, d.hold_p) -}}
{{ pass("MT3", "MF", "MA", "CKN", "CKP") -}}
* slave, open while CLK is low
{{ pass("MT2", "MB", "SA", "CKN", "CKP") -}}
{{ inverter("MS1", "SB", "SA", d.hold_n, d.hold_p) -}}
{{ nand("MS2", "SF", "SB", "CLRN", d.nand_n, d.nand_p) -}}
{{ pass("MT4", "SF", "SA", "CKP", "CKN") -}}
* output buffers
{{ inverter("MO1", "Q", "SF", d.out_n, d.out_p) -}}
{{ inverter("MO2", "QN", "SB", d.out_n, d.out_p) -}}
.ends dff
