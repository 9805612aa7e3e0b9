{#- ==========================================================================
    subcircuit.j2    a cell's devices, finger by finger as drawn
    ========================================================================== -#}
{% macro fingers(name, kind, drain, gate, source, bulk, device) %}
{% set parts = device.parts | default(1) %}
{% for part in range(parts) %}
{% set label = name ~ ("_%d" | format(part + 1) if parts > 1 else "") %}
{% for finger in junction(kind, device.w, device.l, device.nf, 0).fingers %}
X{{ label }}_{{ loop.index0 }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ kind }}_01v8_lvt w={{ device.w }} l={{ device.l }} as={{ "%.6g" | format(finger.area_source * 1e12) }} ad={{ "%.6g" | format(finger.area_drain * 1e12) }} ps={{ "%.6g" | format(finger.perimeter_source * 1e6) }} pd={{ "%.6g" | format(finger.perimeter_drain * 1e6) }}
{% endfor %}
{% endfor %}
{% endmacro %}

{% macro subcircuit(name, sizes) %}
{% set table = cell(name) %}
.subckt {{ name }} {{ table.ports | join(" ") }}

{% for device in table.devices %}
{% if loop.first or device.section != loop.previtem.section %}
* {{ device.section }}
{% endif %}
{{ fingers(device.name, device.kind, device.drain, device.gate, device.source, device.bulk, sizes[device.size]) -}}
{% endfor %}
.ends {{ name }}
{%- endmacro %}
