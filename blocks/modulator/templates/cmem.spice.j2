{#- Membrane capacitor template -#}
* Membrane capacitor
* {{ generated }}
.subckt cmem VMEM VSS
* top plate on the membrane node, bottom plate with its substrate parasitic on ground
{% for i in range(d.cap.ng) -%}
XC{{ i + 1 }} VMEM VSS cap_cmim w={{ um(d.cap.w) }} l={{ um(d.cap.l) }}
{% endfor -%}
.ends cmem
