{#- OTA schematic template -#}
{%- from "devices.j2" import mos, res -%}
* Source-degenerated current-mirror OTA
* {{ generated }}
.subckt ota VDDA VSS VINP VINN IBIAS VOUT SWT SWTN SWP SWPN SWF SWFN
* bias reference and tails
{{ mos("MB", "IBIAS", "IBIAS", "VSS", "VSS", d.tail) -}}
{{ mos("MT1", "T1", "IBIAS", "VSS", "VSS", d.tail) -}}
{{ mos("MT2", "T2", "IBIAS", "VSS", "VSS", d.tail) -}}
* tail rotation: straight while SWT is low, crossed while it is high
{{ mos("MST1", "T1", "SWTN", "TC1", "VSS", d.nswitch) -}}
{{ mos("MST2", "T2", "SWTN", "TC2", "VSS", d.nswitch) -}}
{{ mos("MST3", "T1", "SWT", "TC2", "VSS", d.nswitch) -}}
{{ mos("MST4", "T2", "SWT", "TC1", "VSS", d.nswitch) -}}
* tail cascodes: the switched tail drains see two nearly equal nodes, not S1 and S2, so the
* exchange moves no charge across RDEG
{{ mos("MTC1", "S1", "NCAS", "TC1", "VSS", d.tail_cascode) -}}
{{ mos("MTC2", "S2", "NCAS", "TC2", "VSS", d.tail_cascode) -}}
* input pair and degeneration
{{ mos("M1", "D1", "VINP", "S1", "VSS", d.input) -}}
{{ mos("M2", "D2", "VINN", "S2", "VSS", d.input) -}}
{{ res("RDEG", "S1", "S2", "VSS", d.rdeg) -}}
* PMOS mirror to the output
{{ mos("MPA1", "PA1", "D1", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPA2", "D1", "PCAS", "CA1", "VDDA", d.pcascode) -}}
{{ mos("MPA3", "PA3", "D1", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPA4", "VOUT", "PCAS", "CA3", "VDDA", d.pcascode) -}}
* PMOS mirror to the fold
{{ mos("MPB1", "PB1", "D2", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPB2", "D2", "PCAS", "CB1", "VDDA", d.pcascode) -}}
{{ mos("MPB3", "PB3", "D2", "VDDA", "VDDA", d.pmirror) -}}
{{ mos("MPB4", "FOLD", "PCAS", "CB3", "VDDA", d.pcascode) -}}
* PMOS mirror rotation: the diode and copy devices straight while SWP is low, exchanged while it is high
{{ mos("MSPA1", "PA1", "SWP", "CA1", "VDDA", d.pswitch) -}}
{{ mos("MSPA2", "PA3", "SWP", "CA3", "VDDA", d.pswitch) -}}
{{ mos("MSPA3", "PA1", "SWPN", "CA3", "VDDA", d.pswitch) -}}
{{ mos("MSPA4", "PA3", "SWPN", "CA1", "VDDA", d.pswitch) -}}
{{ mos("MSPB1", "PB1", "SWP", "CB1", "VDDA", d.pswitch) -}}
{{ mos("MSPB2", "PB3", "SWP", "CB3", "VDDA", d.pswitch) -}}
{{ mos("MSPB3", "PB1", "SWPN", "CB3", "VDDA", d.pswitch) -}}
{{ mos("MSPB4", "PB3", "SWPN", "CB1", "VDDA", d.pswitch) -}}
* NMOS fold mirror
{{ mos("MN1", "NF1", "FOLD", "VSS", "VSS", d.nmirror) -}}
{{ mos("MN2", "FOLD", "NCAS", "CN1", "VSS", d.ncascode) -}}
{{ mos("MN3", "NF3", "FOLD", "VSS", "VSS", d.nmirror) -}}
{{ mos("MN4", "VOUT", "NCAS", "CN3", "VSS", d.ncascode) -}}
* fold rotation: straight while SWF is low, exchanged while it is high
{{ mos("MSF1", "NF1", "SWFN", "CN1", "VSS", d.nswitch) -}}
{{ mos("MSF2", "NF3", "SWFN", "CN3", "VSS", d.nswitch) -}}
{{ mos("MSF3", "NF1", "SWF", "CN3", "VSS", d.nswitch) -}}
{{ mos("MSF4", "NF3", "SWF", "CN1", "VSS", d.nswitch) -}}
* cascode bias
{{ mos("MBP", "PCAS", "IBIAS", "VSS", "VSS", d.pcas_sink) -}}
{{ mos("MPC", "PCAS", "PCAS", "VDDA", "VDDA", d.pcas_diode) -}}
{{ mos("MPN", "NCAS", "PCAS", "VDDA", "VDDA", d.pcas_diode) -}}
{{ mos("MNC", "NCAS", "NCAS", "VSS", "VSS", d.ncas_diode) -}}
.ends ota
