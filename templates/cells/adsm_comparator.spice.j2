{#- ==========================================================================
    adsm_comparator.spice.j2    hysteretic comparator of the modulator
    ========================================================================== -#}
{% from "templates/cells/subcircuit.j2" import subcircuit with context %}
* adsm_comparator    tail-less bulk-driven comparator with a negative-resistance load
*
* Each device is written finger by finger and part by part as the layout
* draws it, with the drawn junction areas (um2) and perimeters (um), since the
* kit scales by 1e-6.
* INP and INN are the wells of M15 and M16, so they draw no current but that
* of the junctions. OUTP is high once INP has risen above INN by the
* hysteresis H, and low once it has fallen below INN by H.

{{ subcircuit("adsm_comparator", design.comparator.sizes) }}
