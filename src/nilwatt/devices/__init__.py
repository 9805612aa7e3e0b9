# ============================================================================
# __init__.py    characterised devices, corners and the error class
# ============================================================================

from dataclasses import dataclass

from nilwatt import NilwattError

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20.0, 27.0, 85.0)

# |VDS| of the gm/ID tables, and the fixed |VDS| of the slope factor and body tables
DRAIN_VOLTAGES = (0.05, 0.1, 0.2, 0.4, 0.6)
SATURATED_VDS  = 0.2

# Gate sweep: fine steps for the slope, every fifth point for the tables
GATE_START = -0.6
GATE_STOP  = 0.6
GATE_STEP  = 0.005
TABLE_STRIDE = 5

# Well bias, positive in reverse, from 0.2 V forward to 0.4 V reverse
WELL_START = -0.2
WELL_STOP  = 0.4
WELL_STEP  = 0.1

MISMATCH_PAIRS = 200


class DeviceError(NilwattError):
    pass


@dataclass(frozen=True)
class Device:
    name:           str
    polarity:       int
    width:          float
    lengths:        tuple
    table_from:     float
    mismatch_key:   str
    mismatch_scale: float
    mismatch_sizes: tuple
    well_table:     bool = False

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    @property
    def vgs_table(self) -> tuple:
        """|VGS| of the gm/ID table rows."""
        count = round((GATE_STOP - self.table_from) / (GATE_STEP * TABLE_STRIDE))
        return tuple(round(self.table_from + index * GATE_STEP * TABLE_STRIDE, 6) for index in range(count + 1))


# ----------------------------------------------------------------------------
# Catalogue
# ----------------------------------------------------------------------------
# Each finger is 1 um wide, as the cells draw them, so the tables fall in the
# same model bins as the design. The native device exists in the kit only
# from 0.5 to 0.9 um, and its threshold lies below zero, so its table starts
# at -0.6 V. Its mismatch term is the kit's native-device parameter scaled by
# the 1.37 of its threshold expression; the sizes keep W at 4 um or more,
# where the width factor of that expression stays within 4 % of one.

DEVICES = {
    "nfet_01v8_lvt": Device(
        name           = "nfet_01v8_lvt",
        polarity       = 1,
        width          = 1.0,
        lengths        = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
        table_from     = 0.0,
        mismatch_key   = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
        mismatch_scale = 1.0,
        mismatch_sizes = ((1.0, 0.5), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)),
    ),
    "pfet_01v8_lvt": Device(
        name           = "pfet_01v8_lvt",
        polarity       = -1,
        width          = 1.0,
        lengths        = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0),
        table_from     = 0.0,
        mismatch_key   = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
        mismatch_scale = 1.0,
        mismatch_sizes = ((1.0, 0.5), (1.0, 2.0), (2.0, 4.0), (4.0, 8.0)),
        well_table     = True,
    ),
    "nfet_03v3_nvt": Device(
        name           = "nfet_03v3_nvt",
        polarity       = 1,
        width          = 1.0,
        lengths        = (0.5, 0.6, 0.75, 0.9),
        table_from     = -0.6,
        mismatch_key   = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
        mismatch_scale = 1.37,
        mismatch_sizes = ((4.0, 0.5), (8.0, 0.9), (16.0, 0.9), (32.0, 0.9)),
    ),
}


def device(name: str) -> Device:
    if name not in DEVICES:
        raise DeviceError(f"no characterised device {name!r}; there are {', '.join(DEVICES)}")
    return DEVICES[name]
