{#- ==========================================================================
    adsm_comparator.spice.j2    hysteretic comparator of the modulator
    ========================================================================== -#}
{% set size = design.comparator.sizes %}
{% macro fingers(name, kind, drain, gate, source, bulk, device) %}
{% set parts = device.parts | default(1) %}
{% for part in range(parts) %}
{% set label = name ~ ("_%d" | format(part + 1) if parts > 1 else "") %}
{% for finger in junction(kind, device.w, device.l, device.nf, 0).fingers %}
X{{ label }}_{{ loop.index0 }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ kind }}_01v8_lvt w={{ device.w }} l={{ device.l }} as={{ "%.6g" | format(finger.area_source * 1e12) }} ad={{ "%.6g" | format(finger.area_drain * 1e12) }} ps={{ "%.6g" | format(finger.perimeter_source * 1e6) }} pd={{ "%.6g" | format(finger.perimeter_drain * 1e6) }}
{% endfor %}
{% endfor %}
{% endmacro %}
* adsm_comparator    tail-less bulk-driven comparator with a negative-resistance load
*
* Each device is written finger by finger and part by part as the layout
* draws it, with the drawn junction areas (um2) and perimeters (um), since the
* kit scales by 1e-6.
* INP and INN are the wells of M15 and M16, so they draw no current but that
* of the junctions. OUTP is high once INP has risen above INN by the
* hysteresis H, and low once it has fallen below INN by H.

{% set table = cell("adsm_comparator") %}
.subckt adsm_comparator {{ table.ports | join(" ") }}

{% for device in table.devices %}
{% if loop.first or device.section != loop.previtem.section %}
* {{ device.section }}
{% endif %}
{{ fingers(device.name, device.kind, device.drain, device.gate, device.source, device.bulk, size[device.size]) -}}
{% endfor %}
.ends adsm_comparator
