{#- D flip-flop schematic template -#}
{%- from "devices.j2" import mos -%}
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
