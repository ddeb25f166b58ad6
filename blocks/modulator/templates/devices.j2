{#- Device macros shared by the cell templates -#}
{%- macro mos(name, d, g, s, b, dev) -%}
{%- set model = "sg13_lv_" ~ dev.type -%}
{%- for i in range(dev.stack) -%}
{%- set top = d if i == 0 else name ~ "_" ~ i -%}
{%- set bottom = s if i == dev.stack - 1 else name ~ "_" ~ (i + 1) -%}
X{{ name }}{{ "_" ~ (i + 1) if dev.stack > 1 else "" }} {{ top }} {{ g }} {{ bottom }} {{ b }} {{ model }} w={{ um(dev.w) }} l={{ um(dev.l) }} ng={{ dev.ng }}
{% endfor -%}
{%- endmacro -%}
{%- macro res(name, a, b, bulk, dev) -%}
{%- for i in range(dev.stack) -%}
{%- set top = a if i == 0 else name ~ "_" ~ i -%}
{%- set bottom = b if i == dev.stack - 1 else name ~ "_" ~ (i + 1) -%}
X{{ name }}{{ "_" ~ (i + 1) if dev.stack > 1 else "" }} {{ top }} {{ bottom }} {{ bulk }} rhigh w={{ um(dev.w) }} l={{ um(dev.l) }}
{% endfor -%}
{%- endmacro -%}
