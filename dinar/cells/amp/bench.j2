{# Pieces shared by the amplifier's testbenches #}
{% macro by_temperature(key) -%}
{#
  A corner's detector figure as an expression of the temperature, the one thing a deck knows
  of its corner. Corners at one temperature share these figures, so the steps sit halfway
  between the temperatures.
#}
{%- set found = namespace(text=none, above=none) -%}
{%- for name, corner in sizes.amp.corners | dictsort | sort(attribute="1.temp_c", reverse=true) -%}
{%- set value = "%.6g" | format(corner[key]) -%}
{%- if found.text is none -%}
{%- set found.text = value -%}
{%- elif corner.temp_c < found.above -%}
{%- set found.text = "(temper < %g ? %s : %s)" | format((corner.temp_c + found.above) / 2, value, found.text) -%}
{%- endif -%}
{%- set found.above = corner.temp_c -%}
{%- endfor -%}
{{ found.text }}
{%- endmacro %}

{% macro bias_cell(name="", supply="vdd", pd="low") %}
{#
  The nets of a named cell take its name as a prefix. Copies that are driven apart, as the
  current and voltage injections of the loop, each get a cell of their own, because a shared vcm
  and bias line couples one copy's signal into the other. In amp_loop at tt on the extracted
  cells, one shared cell took the loop gain at 1 MHz from 8.85 to 5.20.
#}
{% set prefix = name ~ "_" if name else "" %}
* bias cell{{ " of " ~ name if name }}, with the outside reference pushed into iref
i{{ prefix }}iref 0 {{ prefix }}iref dc {{ "%g" | format(sizes.design.iref_ua * 1e-6) }}
x{{ prefix }}bias {{ prefix }}iref {{ pd }} {{ prefix }}bias {{ prefix }}vcm {{ prefix }}rowbias {{ prefix }}sink {{ supply }} 0 bias
{%- endmacro %}

{% macro print_vcm(net="vcm", plot="op1") %}
* vcm as the bias cell gives it, from the operating point that the analysis kept
let vcm_v = {{ plot }}.v({{ net }})
echo "vcm_v = $&vcm_v"
{%- endmacro %}
