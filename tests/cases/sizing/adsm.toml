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

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# The modulator's inputs sit input_cm_offset_v below VDD, and amplitude_mv is
# the differential input A at which u reaches 0.4, so that Gm A = 0.8 IB.
# The common-mode feedback holds the outputs output_cm_offset_v below VDD,
# the middle of the comparator's input window. C1 of each output is the
# kit's cap_mim_m3_1, square, of side c1_side_um at its nominal density. The
# common-mode bench steps the current into both outputs by cm_step_na.

[integrator]
input_cm_offset_v  = 0.05
output_cm_offset_v = 0.125
amplitude_mv       = 50.0
c1_side_um         = 158.0
cm_step_na         = 2.5

[integrator.sizes]
mib = { w = 1.0, l = 4.0, nf = 5 }
mky = { w = 1.0, l = 4.0, nf = 3 }
mkx = { w = 1.0, l = 4.0, nf = 1 }
mh1 = { w = 4.0, l = 4.0, nf = 16 }
mhs = { w = 4.0, l = 4.0, nf = 30 }
m3s = { w = 8.0, l = 4.0, nf = 6 }
mn  = { w = 1.0, l = 2.0, nf = 2 }
mp  = { w = 1.0, l = 2.0, nf = 2 }
mk3 = { w = 1.0, l = 4.0, nf = 2 }
m1r = { w = 8.0, l = 4.0, nf = 6 }
m3r = { w = 8.0, l = 4.0, nf = 8 }
m1  = { w = 8.0, l = 4.0, nf = 6, parts = 2 }
m2  = { w = 8.0, l = 4.0, nf = 6, parts = 2 }
m3  = { w = 8.0, l = 4.0, nf = 6, parts = 2 }
mbr = { w = 8.0, l = 4.0, nf = 30 }
mb  = { w = 4.0, l = 8.0, nf = 10 }
m4  = { w = 4.0, l = 8.0, nf = 10 }
m6  = { w = 2.0, l = 8.0, nf = 16 }
m7  = { w = 7.0, l = 4.0, nf = 5 }
