# ============================================================================
# __init__.py    SKY130 layout library on laygo2
# ============================================================================

from .assemble import AssemblyError, Device, assemble
from .gds import LayoutError, write_gds
from .primitives import (Junctions, guard_ring, junction, nfet_01v8_lvt, ntap,
                         pfet_01v8_lvt, ptap)

__all__ = [
    "AssemblyError", "Device", "assemble",
    "LayoutError", "write_gds",
    "Junctions", "junction",
    "nfet_01v8_lvt", "pfet_01v8_lvt", "ntap", "ptap", "guard_ring",
]
