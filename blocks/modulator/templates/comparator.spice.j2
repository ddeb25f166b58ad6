{#- Comparator schematic template -#}
{%- from "devices.j2" import mos -%}
* Preamplifier and StrongARM latch
* {{ generated }}
.subckt comparator VDDD VSS INP INN CLK OUTP OUTN NBIAS
* preamplifier, biased from the OTA reference
{{ mos("MT", "TAIL", "NBIAS", "VSS", "VSS", d.pre_tail) -}}
{{ mos("M1", "PN", "INP", "TAIL", "VSS", d.pre_input) -}}
{{ mos("M2", "PP", "INN", "TAIL", "VSS", d.pre_input) -}}
{{ mos("ML1", "PN", "PN", "VDDD", "VDDD", d.pre_diode) -}}
{{ mos("ML2", "PP", "PP", "VDDD", "VDDD", d.pre_diode) -}}
{{ mos("MX1", "PN", "PP", "VDDD", "VDDD", d.pre_cross) -}}
{{ mos("MX2", "PP", "PN", "VDDD", "VDDD", d.pre_cross) -}}
* StrongARM latch
{{ mos("MS0", "LT", "CLK", "VSS", "VSS", d.latch_tail) -}}
{{ mos("MS1", "LN", "PP", "LT", "VSS", d.latch_input) -}}
{{ mos("MS2", "LP", "PN", "LT", "VSS", d.latch_input) -}}
{{ mos("MS3", "SN", "SP", "LN", "VSS", d.latch_nmos) -}}
{{ mos("MS4", "SP", "SN", "LP", "VSS", d.latch_nmos) -}}
{{ mos("MS5", "SN", "SP", "VDDD", "VDDD", d.latch_pmos) -}}
{{ mos("MS6", "SP", "SN", "VDDD", "VDDD", d.latch_pmos) -}}
{{ mos("MR1", "SN", "CLK", "VDDD", "VDDD", d.latch_reset) -}}
{{ mos("MR2", "SP", "CLK", "VDDD", "VDDD", d.latch_reset) -}}
* output buffers, equal loads on the latch whatever the state after them
{{ mos("MB1N", "BN", "SN", "VSS", "VSS", d.buffer_nmos) -}}
{{ mos("MB1P", "BN", "SN", "VDDD", "VDDD", d.buffer_pmos) -}}
{{ mos("MB2N", "BP", "SP", "VSS", "VSS", d.buffer_nmos) -}}
{{ mos("MB2P", "BP", "SP", "VDDD", "VDDD", d.buffer_pmos) -}}
{{ mos("MB3N", "OUTN", "BN", "VSS", "VSS", d.buffer_nmos) -}}
{{ mos("MB3P", "OUTN", "BN", "VDDD", "VDDD", d.buffer_pmos) -}}
{{ mos("MB4N", "OUTP", "BP", "VSS", "VSS", d.buffer_nmos) -}}
{{ mos("MB4P", "OUTP", "BP", "VDDD", "VDDD", d.buffer_pmos) -}}
{{ mos("MR3", "LN", "CLK", "VDDD", "VDDD", d.latch_reset) -}}
{{ mos("MR4", "LP", "CLK", "VDDD", "VDDD", d.latch_reset) -}}
.ends comparator
