{#- SR latch schematic template -#}
{%- from "devices.j2" import mos -%}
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
