{#- OTA schematic template -#}
{%- from "devices.j2" import mos, res -%}
* Source-degenerated current-mirror OTA
* {{ generated }}
.subckt ota VDDA VSS VINP VINN IBIAS VOUT
* bias reference and tails
{{ mos("MB", "IBIAS", "IBIAS", "VSS", "VSS", d.tail) -}}
{{ mos("MT1", "S1", "IBIAS", "VSS", "VSS", d.tail) -}}
{{ mos("MT2", "S2", "IBIAS", "VSS", "VSS", d.tail) -}}
* input pair and degeneration
{{ mos("M1", "D1", "VINP", "S1", "VSS", d.input) -}}
{{ mos("M2", "D2", "VINN", "S2", "VSS", d.input) -}}
{{ res("RDEG", "S1", "S2", "VSS", d.rdeg) -}}
* PMOS mirror to the output
{{ mos("MPA1", "PA1", "D1", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPA2", "D1", "PCAS", "PA1", "VDDA", d.pcascode) -}}
{{ mos("MPA3", "PA3", "D1", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPA4", "VOUT", "PCAS", "PA3", "VDDA", d.pcascode) -}}
* PMOS mirror to the fold
{{ mos("MPB1", "PB1", "D2", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPB2", "D2", "PCAS", "PB1", "VDDA", d.pcascode) -}}
{{ mos("MPB3", "PB3", "D2", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPB4", "FOLD", "PCAS", "PB3", "VDDA", d.pcascode) -}}
* NMOS fold mirror
{{ mos("MN1", "NF1", "FOLD", "VSS", "VSS", d.nmirror) -}}
{{ mos("MN2", "FOLD", "NCAS", "NF1", "VSS", d.ncascode) -}}
{{ mos("MN3", "NF3", "FOLD", "VSS", "VSS", d.nmirror) -}}
{{ mos("MN4", "VOUT", "NCAS", "NF3", "VSS", d.ncascode) -}}
* cascode bias
{{ mos("MBP", "PCAS", "IBIAS", "VSS", "VSS", d.pcas_sink) -}}
{{ mos("MPC", "PCAS", "PCAS", "VDDA", "VDDA", d.pcas_diode) -}}
{{ mos("MPN", "NCAS", "PCAS", "VDDA", "VDDA", d.pcas_diode) -}}
{{ mos("MNC", "NCAS", "NCAS", "VSS", "VSS", d.ncas_diode) -}}
.ends ota
