{#- ==========================================================================
    adsm_integrator.spice.j2    bulk-driven Gm-C integrator of the modulator
    ========================================================================== -#}
{% from "templates/cells/subcircuit.j2" import subcircuit with context %}
* adsm_integrator    bulk-driven transconductor with common-mode feedback
*
* Each device is written finger by finger and part by part as the layout
* draws it, with the drawn junction areas (um2) and perimeters (um), since the
* kit scales by 1e-6.
* INP and INN are the wells of the transconductor and of the tailed pair's
* replicas. C1 is not part of the cell, so each output must be loaded by it.

{{ subcircuit("adsm_integrator", design.integrator.sizes) }}
