# ============================================================================
# adsm.toml    frozen design point of the sizing tests
# ============================================================================
# A copy of the design point whose load the targets below reproduce, kept
# apart so that the figures worked by hand in the tests stay fixed while the
# design point moves.

# ----------------------------------------------------------------------------
# Design point
# ----------------------------------------------------------------------------

# C1 is the planned capacitance on each integrator output, until the DAC
# and C1 are drawn; the equation engine reads it for the centre frequency.

[point]
ib_na = 5.0
c1_pf = 50.0

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# Every device is drawn as nf fingers of width w and length l (um), in as
# many separate parts as parts says (one where it says nothing). The
# bulk-driven devices M15 and M16 keep their sources on VDD, and the
# comparator expects its inputs, the integrator outputs, at VDD less
# input_cm_offset_v, which holds the source-to-well junctions at that forward
# bias at every corner.

[comparator]
input_cm_offset_v = 0.1

# Targets of the load at tt, read by nilwatt size's table model

[comparator.targets]
h_mv       = 15.0   # the row's 15 mV ceiling in the table model, which reads H above ngspice
h_sigma_mv = 1.7    # the load's spread of H that these sizes meet with the fewest fingers

[comparator.sizes]
mib   = { w = 1.0,  l = 4.0, nf = 4 }
m15   = { w = 1.0,  l = 6.0, nf = 15, parts = 4 }
m16   = { w = 1.0,  l = 6.0, nf = 6,  parts = 2 }
m17   = { w = 1.0,  l = 1.0, nf = 4,  parts = 2 }
m19   = { w = 1.0,  l = 1.0, nf = 2,  parts = 2 }
m20   = { w = 1.0,  l = 2.0, nf = 2,  parts = 2 }
m21   = { w = 1.0,  l = 2.0, nf = 2,  parts = 2 }
mk    = { w = 1.0,  l = 8.0, nf = 1,  parts = 2 }
m22   = { w = 1.0,  l = 1.0, nf = 20, parts = 2 }
m23   = { w = 1.0,  l = 1.0, nf = 25, parts = 2 }
m18   = { w = 1.0,  l = 1.0, nf = 8,  parts = 2 }
mu    = { w = 1.0,  l = 6.0, nf = 7,  parts = 2 }
inv_n = { w = 0.42, l = 1.0, nf = 1 }
inv_p = { w = 0.42, l = 1.0, nf = 1 }
