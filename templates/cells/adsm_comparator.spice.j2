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

.subckt adsm_comparator VDD VSS INP INN IB OUTP OUTN

* IB input
{{ fingers("MIB", "nfet", "IB", "IB", "VSS", "VSS", size.mib) -}}

* Bulk-driven pair and boosting devices
{{ fingers("M15A", "pfet", "DA", "GA", "VDD", "INP", size.m15) -}}
{{ fingers("M15B", "pfet", "DB", "GB", "VDD", "INN", size.m15) -}}
{{ fingers("M16A", "pfet", "NA", "GA", "VDD", "INN", size.m16) -}}
{{ fingers("M16B", "pfet", "NB", "GB", "VDD", "INP", size.m16) -}}

* Gate servo of side A
{{ fingers("M17A", "nfet", "NA", "NA", "VSS", "VSS", size.m17) -}}
{{ fingers("M19A", "nfet", "PA", "NA", "VSS", "VSS", size.m19) -}}
{{ fingers("M20A", "pfet", "PA", "PA", "VDD", "VDD", size.m20) -}}
{{ fingers("M21A", "pfet", "GA", "PA", "VDD", "VDD", size.m21) -}}
{{ fingers("MKA", "nfet", "GA", "IB", "VSS", "VSS", size.mk) -}}

* Gate servo of side B
{{ fingers("M17B", "nfet", "NB", "NB", "VSS", "VSS", size.m17) -}}
{{ fingers("M19B", "nfet", "PB", "NB", "VSS", "VSS", size.m19) -}}
{{ fingers("M20B", "pfet", "PB", "PB", "VDD", "VDD", size.m20) -}}
{{ fingers("M21B", "pfet", "GB", "PB", "VDD", "VDD", size.m21) -}}
{{ fingers("MKB", "nfet", "GB", "IB", "VSS", "VSS", size.mk) -}}

* Negative-resistance load
{{ fingers("M22A", "nfet", "DA", "DA", "VSS", "VSS", size.m22) -}}
{{ fingers("M22B", "nfet", "DB", "DB", "VSS", "VSS", size.m22) -}}
{{ fingers("M23A", "nfet", "DA", "DB", "VSS", "VSS", size.m23) -}}
{{ fingers("M23B", "nfet", "DB", "DA", "VSS", "VSS", size.m23) -}}

* Output stage
{{ fingers("M18A", "nfet", "OA", "DA", "VSS", "VSS", size.m18) -}}
{{ fingers("M18B", "nfet", "OB", "DB", "VSS", "VSS", size.m18) -}}
{{ fingers("MUA", "pfet", "OA", "GA", "VDD", "VDD", size.mu) -}}
{{ fingers("MUB", "pfet", "OB", "GB", "VDD", "VDD", size.mu) -}}

* Inverters
{{ fingers("MNA", "nfet", "OUTN", "OA", "VSS", "VSS", size.inv_n) -}}
{{ fingers("MPA", "pfet", "OUTN", "OA", "VDD", "VDD", size.inv_p) -}}
{{ fingers("MNB", "nfet", "OUTP", "OB", "VSS", "VSS", size.inv_n) -}}
{{ fingers("MPB", "pfet", "OUTP", "OB", "VDD", "VDD", size.inv_p) -}}

.ends adsm_comparator
