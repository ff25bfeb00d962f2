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

{% macro reference(name) %}
{% set device = sizes.ota.reference %}
* tail bias of x{{ name }}
i{{ name }}_reference 0 {{ name }}_bias dc {{ "%g" | format(sizes.design.iref_ua * 1e-6) }}
v{{ name }}_shift {{ name }}_bias {{ name }}_drain dc 0
x{{ name }}_reference {{ name }}_drain {{ name }}_bias 0 0 sg13_lv_nmos w={{ "%g" | format(device.w_um) }}u l={{ "%g" | format(device.l_um) }}u ng={{ device.fingers }}
{%- endmacro %}

{% macro hold(names, tail="xota.tail", rounds=2) %}
* Each reference starts diode-connected, which has one operating point, and its drain is then
* moved to its copy's tail voltage by the source between its gate and drain. A loop that held
* the drain directly would also settle with the tail and the reference in triode. Each round
* leaves about a fifteenth of the error before it: in amp_match at tt with seed 1 on the extracted
* amplifiers, 2.84 mV after one round and 0.18 mV after two.
repeat {{ rounds }}
  op
{% for name in names %}
  let shift = v({{ name }}_bias) - v(x{{ name }}.{{ tail }})
  alter v{{ name }}_shift dc = $&shift
{% endfor %}
end

* what is left between each reference's drain and its tail
op
let hold_error_mv = 0
{% for name in names %}
let error = abs(v({{ name }}_drain) - v(x{{ name }}.{{ tail }})) * 1e3
if error > hold_error_mv
  let hold_error_mv = error
end
{% endfor %}
echo "hold_error_mv = $&hold_error_mv"
{% endmacro %}
