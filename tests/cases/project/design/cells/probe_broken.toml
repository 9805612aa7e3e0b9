# ============================================================================
# probe_broken.toml    device table of a test cell
# ============================================================================

ports = ["VDD", "VSS"]

devices = [
#   name  kind    size  drain  gate   source  bulk   section
  ["MN", "nfet", "n",  "VSS", "VSS", "VSS",  "VSS", "probe"],
]
